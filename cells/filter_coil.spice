* filter_coil: tail filter coil, resonant at 8 GHz with the common source
.subckt filter_coil cs tf

* metal loss on the kit's met5 law about 30 C, as in tank_coil
.model filter_metal r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* The extracted common source carries 65.6 fF at the lock point, averaged over
* the cycle at typ (vco bench), and this coil's own port adds 10 fF.
lfilter cs mid 5.2n
rfilter mid tf 23.8 filter_metal $ Q 11 at 8 GHz and 30 C, 17.9 ohm at -40 C, 30.3 ohm at 110 C

* oxide to substrate, 10 fF a port (estimate)
cportcs cs 0 10f
cporttf tf 0 10f

.ends filter_coil

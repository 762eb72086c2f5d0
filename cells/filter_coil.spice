* filter_coil: tail filter coil, resonant at 8 GHz with the common source
.subckt filter_coil cs tf

* metal loss on the kit's met5 law about 30 C, as in tank_coil
.model filter_metal r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* The extracted common source carries 92.2 fF at the lock point with the
* twelve-finger pair, averaged over the cycle at typ (vco bench, 6.90 GHz with
* 5.2 nH), and this coil's own port adds 10 fF.
lfilter cs mid 3.87n
rfilter mid tf 17.7 filter_metal $ Q 11 at 8 GHz and 30 C, 13.3 ohm at -40 C, 22.6 ohm at 110 C

* oxide to substrate, 10 fF a port (estimate)
cportcs cs 0 10f
cporttf tf 0 10f

.ends filter_coil

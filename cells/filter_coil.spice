* filter_coil: tail filter coil, resonant at 8 GHz with the common source
.subckt filter_coil cs tf

* The extracted common source carries 65.6 fF at the lock point, averaged over
* the cycle at typ (vco bench), and this coil's own port adds 10 fF.
lfilter cs mid 5.2n
rfilter mid tf 23.8 $ Q 11 at 8 GHz

* oxide to substrate, 10 fF a port (estimate)
cportcs cs 0 10f
cporttf tf 0 10f

.ends filter_coil

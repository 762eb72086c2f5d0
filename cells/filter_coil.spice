* filter_coil: tail filter coil, resonant at 8 GHz with the common source
.subckt filter_coil cs tf

* The common source carries 45 fF from the pair (2 x 14.7 fF Cgs, 2 x 2.1 fF
* Cbs and 2 x 5.7 fF source junction at the operating point) and its 5 fF
* wire, plus this coil's own 10 fF port, so 60 fF in all resonates with 6.6 nH.
lfilter cs mid 6.6n
rfilter mid tf 30.2 $ Q 11 at 8 GHz

* oxide to substrate, 10 fF a port (estimate)
cportcs cs 0 10f
cporttf tf 0 10f

.ends filter_coil

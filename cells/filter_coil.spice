* filter_coil: tail filter coil, resonant at 8 GHz with the common source
.subckt filter_coil cs tf

* The common source carries 55 fF from the pair (2 x 14.7 fF Cgs, 2 x 2.1 fF
* Cbs and 2 x 8 fF source junction at the operating point) and its 5 fF
* wire, plus this coil's own 10 fF port, so 65 fF in all resonates with 6.13 nH.
lfilter cs mid 6.13n
rfilter mid tf 28.0 $ Q 11 at 8 GHz

* oxide to substrate, 10 fF a port (estimate)
cportcs cs 0 10f
cporttf tf 0 10f

.ends filter_coil

*------------------------------------------------------------------------------
* .spiceinit           ngspice start-up lines as signoff writes them
*------------------------------------------------------------------------------

set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa

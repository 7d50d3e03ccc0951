*------------------------------------------------------------------------------
* aqs_lefcase.spice    Synthetic row cell for the LEF writer tests
*------------------------------------------------------------------------------

* The port order is not alphabetical, so that the PIN order shows it is kept.
.subckt aqs_lefcase Y A VPWR
+ VGND VNB ACLKP
.ends

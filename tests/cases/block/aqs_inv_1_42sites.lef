# aqs_inv_1 as it was drawn at 42 sites: the size that the hand-made DEF
# clock.def and its figures in tests/block/test_report.py assume
VERSION 5.7 ;
MACRO aqs_inv_1
  CLASS CORE ;
  SIZE 19.320 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END aqs_inv_1
END LIBRARY

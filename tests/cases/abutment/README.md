# Abutment Test Cases

The files below are report databases in the form that the kit's KLayout deck writes, and the tests in tests/abutment read them in place of a DRC run.

| File | Content |
|------|---------|
| clean.lyrdb | two rule categories (nwell.1 and nwell.2a) and no marker |
| one_marker.lyrdb | the same categories and one nwell.2a marker between two diode islands stacked across VGND |
| garbled.lyrdb | the first 820 bytes of one_marker.lyrdb, as a run stopped while writing would leave it |
| no_categories.lyrdb | a well-formed report database without any rule category |
| not_a_report.lyrdb | well-formed XML whose root is not a report database |
| empty.lyrdb | no bytes at all |

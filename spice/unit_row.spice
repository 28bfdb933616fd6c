* ------------------------------------------------------------------------------
* unit_row.spice : row of eight unit sources
* ------------------------------------------------------------------------------

.subckt unit_row AVDD VBP VBC u0 u1 u2 u3 u4 u5 u6 u7

Xunit0  AVDD VBP VBC u0  unit_source
Xunit1  AVDD VBP VBC u1  unit_source
Xunit2  AVDD VBP VBC u2  unit_source
Xunit3  AVDD VBP VBC u3  unit_source
Xunit4  AVDD VBP VBC u4  unit_source
Xunit5  AVDD VBP VBC u5  unit_source
Xunit6  AVDD VBP VBC u6  unit_source
Xunit7  AVDD VBP VBC u7  unit_source

.ends unit_row

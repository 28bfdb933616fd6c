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

* u route wiring
* Each u net runs on average about 50 um of met2 down a column channel to the
* array edge, over the array's AVDD n-well, at about 0.1 fF/um.
Cwire0  u0  AVDD  5f
Cwire1  u1  AVDD  5f
Cwire2  u2  AVDD  5f
Cwire3  u3  AVDD  5f
Cwire4  u4  AVDD  5f
Cwire5  u5  AVDD  5f
Cwire6  u6  AVDD  5f
Cwire7  u7  AVDD  5f

.ends unit_row

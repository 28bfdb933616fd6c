* ------------------------------------------------------------------------------
* unit_quadrant.spice : 8 x 8 quadrant of unit sources
* ------------------------------------------------------------------------------

.subckt unit_quadrant AVDD VBP VBC
+ u00 u01 u02 u03 u04 u05 u06 u07
+ u10 u11 u12 u13 u14 u15 u16 u17
+ u20 u21 u22 u23 u24 u25 u26 u27
+ u30 u31 u32 u33 u34 u35 u36 u37
+ u40 u41 u42 u43 u44 u45 u46 u47
+ u50 u51 u52 u53 u54 u55 u56 u57
+ u60 u61 u62 u63 u64 u65 u66 u67
+ u70 u71 u72 u73 u74 u75 u76 u77

Xrow0  AVDD VBP VBC u00 u01 u02 u03 u04 u05 u06 u07  unit_row
Xrow1  AVDD VBP VBC u10 u11 u12 u13 u14 u15 u16 u17  unit_row
Xrow2  AVDD VBP VBC u20 u21 u22 u23 u24 u25 u26 u27  unit_row
Xrow3  AVDD VBP VBC u30 u31 u32 u33 u34 u35 u36 u37  unit_row
Xrow4  AVDD VBP VBC u40 u41 u42 u43 u44 u45 u46 u47  unit_row
Xrow5  AVDD VBP VBC u50 u51 u52 u53 u54 u55 u56 u57  unit_row
Xrow6  AVDD VBP VBC u60 u61 u62 u63 u64 u65 u66 u67  unit_row
Xrow7  AVDD VBP VBC u70 u71 u72 u73 u74 u75 u76 u77  unit_row

.ends unit_quadrant

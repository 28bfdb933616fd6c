* ------------------------------------------------------------------------------
* steer_quadrant.spice : eight steering rows
* ------------------------------------------------------------------------------

.subckt steer_quadrant CLK
+ t00 t01 t02 t03 t04 t05 t06 t07 t10 t11 t12 t13 t14 t15 t16 t17
+ t20 t21 t22 t23 t24 t25 t26 t27 t30 t31 t32 t33 t34 t35 t36 t37
+ t40 t41 t42 t43 t44 t45 t46 t47 t50 t51 t52 t53 t54 t55 t56 t57
+ t60 t61 t62 t63 t64 t65 t66 t67 t70 t71 t72 t73 t74 t75 t76 t77
+ u00 u01 u02 u03 u04 u05 u06 u07 u10 u11 u12 u13 u14 u15 u16 u17
+ u20 u21 u22 u23 u24 u25 u26 u27 u30 u31 u32 u33 u34 u35 u36 u37
+ u40 u41 u42 u43 u44 u45 u46 u47 u50 u51 u52 u53 u54 u55 u56 u57
+ u60 u61 u62 u63 u64 u65 u66 u67 u70 u71 u72 u73 u74 u75 u76 u77
+ OUTP OUTN AVDD AVSS VDDD DVSS VLOW VBN

* Rows
XR0 CLK t00 t01 t02 t03 t04 t05 t06 t07 u00 u01 u02 u03 u04 u05 u06 u07 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR1 CLK t10 t11 t12 t13 t14 t15 t16 t17 u10 u11 u12 u13 u14 u15 u16 u17 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR2 CLK t20 t21 t22 t23 t24 t25 t26 t27 u20 u21 u22 u23 u24 u25 u26 u27 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR3 CLK t30 t31 t32 t33 t34 t35 t36 t37 u30 u31 u32 u33 u34 u35 u36 u37 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR4 CLK t40 t41 t42 t43 t44 t45 t46 t47 u40 u41 u42 u43 u44 u45 u46 u47 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR5 CLK t50 t51 t52 t53 t54 t55 t56 t57 u50 u51 u52 u53 u54 u55 u56 u57 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR6 CLK t60 t61 t62 t63 t64 t65 t66 t67 u60 u61 u62 u63 u64 u65 u66 u67 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row
XR7 CLK t70 t71 t72 t73 t74 t75 t76 t77 u70 u71 u72 u73 u74 u75 u76 u77 OUTP OUTN AVDD AVSS VDDD DVSS VLOWQ VBN steer_row

* Gate rail trunk along the eight rows: 80 um of met2 at 2 um, 5 Ohm, taken as
* half at the quadrant's input
RVLOW VLOW VLOWQ 2.5

.ends steer_quadrant

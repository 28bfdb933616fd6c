* ------------------------------------------------------------------------------
* supply_damped.spice : supply pins with damped ground wires
* ------------------------------------------------------------------------------

* The whole and power benches of CI run on these pins. A whole run under the
* stated operating conditions (supply_stated.spice) takes 28 to 32 min against
* about 8 here, and twelve of them do not fit in CI's time, so the 10 Ohm across
* each ground wire stays in these two benches. It takes the wire's Q from about
* 20 to about 1, so the bounce here is shorter than in the stated conditions
* (design note "Run time under the stated supply environment").

Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.2
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src vddd 0.2

* decoder output cells on a supply of their own, so that the core's VDDD is read alone
Vdcells dcells_src 0 {dvdd}
Rdcells dcells_src dcells 0.2

* Ground pins: grid to the pad, bond wire with 10 Ohm across it, lead
Ravss      avss         avss_package 0.2
Lavss      avss_package avss_ball    1n
Ravss_damp avss_package avss_ball    10
Ravss_lead avss_ball    0            0.1
Rdvss      dvss         dvss_package 0.2
Ldvss      dvss_package dvss_ball    1n
Rdvss_damp dvss_package dvss_ball    10
Rdvss_lead dvss_ball    0            0.1

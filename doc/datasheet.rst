.. ------------------------------------------------------------------------------
.. datasheet.rst : hohen-steer 8-bit current-steering DAC datasheet
.. ------------------------------------------------------------------------------

=========================================================
hohen-steer, 8-bit unary current-steering DAC for SKY130
=========================================================

1. Description
==============

hohen-steer is an 8-bit fully unary current-steering DAC for the SKY130 process. It drives the
activation inputs of an analog compute tile and is placed beside the tile's switching logic. Its
255 working units of 2 uA each are cascoded PMOS sources in four 8 x 8 quadrants, so the full scale
is 510 uA and each side of the differential output swings 0.51 V across its 1 kOhm load. A
permutable row-column decoder lets the production tester keep the best of four sub-array orderings,
a Latin square of quadrant levels, and that choice sets the INL yield. The technique follows
"Linearity Enhancement in Digital-to-Analog Converters Using a Modified Decoding Architecture"
(Hokmabadi and Lotfi), sections III and IV. Every device is a kit device.

.. code-block:: text

    D[7:0] PSEL[1:0] RST_N CLK                          AVDD          IREF (2 uA)
       |       |       |    |                             |              |
    +--v-------v-------v----v--+  unit_on[255:0]  +-------v--------------v--------+
    | decoder (SystemVerilog)  |----------------->| rs_latch x256, on DVDD        |
    | input register, control  |                  |   | GP, GN (VLOW to ~1.1 V)    |
    | level, 3-to-7 row and    |   CLK (falling)  | switch_pair x256 ---> OUTP, OUTN
    | column thermometers,     |----------------->|   ^ u000 ... u377             |
    | cyclic pattern mux       |                  | unit_array 16 x 16 <- VBP, VBC |
    +--------------------------+                  | bias_gen, gate_low_gen (VLOW)  |
                                                  | out_load: 2 x 1 kOhm res_high_po
                                                  +--------------------------------+

The decoder samples the code and the pattern on the rising edge of CLK. Each unit's
reduced-swing latch retimes its control on the falling edge and drives a pair of lvt PMOS
switches, which steer the unit current to OUTP or OUTN. Code 0 puts all 256 units on OUTN.

Unit i = 64q + 8r + c sits in quadrant q (0 top left, 1 top right, 2 bottom left, 3 bottom right),
row r and column c. Under pattern p it is steered to OUTP when the code exceeds
64 L(p, q) + 8r + c, where L(p, q) = (q + p) mod 4 is the level of the quadrant. Inside the quadrant
that holds the partial level, a unit is on when its row is full, or when its row is the current one
and its column strobe is high. The levels of the four patterns are given below.

========  ====  ====  ====  ====
PSEL      Q0    Q1    Q2    Q3
========  ====  ====  ====  ====
0         A     B     C     D
1         B     C     D     A
2         C     D     A     B
3         D     A     B     C
========  ====  ====  ====  ====

The spare unit (row 7, column 7 of the quadrant that holds level D) is never turned on. The full
scale on OUTP is therefore 255 units under every pattern, OUTN carries 256 units at code 0, and the
spare adds a fixed offset of 1 LSB to the differential output and no error of linearity.

The on switch's gate falls to a low rail (VLOW) from the block ``gate_low_gen``, not to DVSS. A
replica of four units and their on switches, with its drain held at the full-scale output by
res_high_po resistors, sets the rail through a slow servo so that U sits about 0.33 V above the top
of the output swing. The on switch then stays saturated over the whole swing at every corner. A
flipped voltage follower on 20 pF of MIM holds the rail against the 1.75 pC that a full-scale step
puts on it at ff. The rail reaches the rows through about 10 Ohm of estimated wiring in the
schematic. Where the replica would ask for a rail at or below the clamp's level (tt, ss and ff), a
clamp on the follower's gate holds the rail about 87 to 142 mV above DVSS, so that the follower
keeps its loop. Each gate's reduced-swing high level carries a sink of about 45 nA, so that it is
defined at DC and equals the level within a cycle.

The blocks are listed below. Each is one hand-written subcircuit under ``spice/`` except the
decoder.

======================  ===========================================================================
Block                   Function
======================  ===========================================================================
``bias_gen``            wide-swing cascode reference from IREF, VBP and VBC decoupled to AVDD
``unit_array``          256 cascoded PMOS sources in four 8 x 8 quadrants, drawn, with a dummy ring
``switch_pair``         two pfet_01v8_lvt switches that steer one unit to OUTP or OUTN
``rs_latch``            falling-edge master-slave latch with reduced-swing gate drive
``gate_low_gen``        switch gate low rail: replica, servo, flipped voltage follower and clamp
``out_load``            two res_high_po loads of 1 kOhm
``ground_damper``       20 pF of MIM in series with 8 Ohm of met1 between AVSS and DVSS
decoder                 SystemVerilog input register, control level, thermometers, pattern mux
======================  ===========================================================================

2. Pins
=======

The IP has the following pins.

=============  =========  ===========  ======================================================================
Pin            Direction  Domain       Function
=============  =========  ===========  ======================================================================
AVDD, AVSS     supply     analog       unit sources, cascodes, bias, gate rail replica, loads
DVDD, DVSS     supply     digital      decoder, row clock buffers, latches, gate rail follower and clamp
CLK            input      DVDD         sample clock, 50 MHz, 50 % duty
RST_N          input      DVDD         active-low asynchronous reset of the decoder's input register
D[7:0]         input      DVDD         code, sampled on the rising edge of CLK
PSEL[1:0]      input      DVDD         pattern select, held static, sampled with the code
IREF           input      AVDD         2 uA reference current, sunk to AVSS by the tester
OUTP, OUTN     output     AVDD         differential current output into the two 1 kOhm loads
=============  =========  ===========  ======================================================================

RST_N clears the decoder's code and pattern to zero. The 256 latches carry no reset, so the output
is defined from the first falling edge of CLK after reset (section 6).

3. Operating conditions
=======================

3.1 Absolute maximum ratings
----------------------------

No absolute maximum ratings are characterized for the IP. Every device is a 1.8 V device of the
SKY130 kit, so the kit's limits for those devices apply to AVDD, DVDD and every pin.

3.2 Recommended operating conditions
------------------------------------

The IP is specified over the conditions below.

==============================  =======  =======  =======  ======
Parameter                       Min      Typ      Max      Unit
==============================  =======  =======  =======  ======
AVDD                            1.7      1.8      1.9      V
DVDD                            1.7      1.8      1.9      V
Temperature                     0        25       100      C
IREF, sunk by the tester                 2                 uA
CLK frequency                            50                MHz
CLK duty cycle                           50                %
Load per side, next stage                1                 pF
==============================  =======  =======  =======  ======

Every characteristic is given at three corners. Min and max in section 4 are taken over them, and
typ is the tt figure.

======  ========  ======  ======  ===========  ================================
Corner  Process   AVDD    DVDD    Temperature  Resistors and capacitors
======  ========  ======  ======  ===========  ================================
tt      tt        1.8 V   1.8 V   25 C         typical
ss      ss        1.7 V   1.7 V   0 C          high
ff      ff        1.9 V   1.9 V   100 C        low
======  ========  ======  ======  ===========  ================================

The short bench of each block was also run once on the schematic at the crossings of these ranges
(slow and hot at low supply, fast and cold, fast and hot at low supply, resistors and capacitors
against the transistors, and the two supplies apart), at the earlier commits that the design note
"Record of runs" names in its section 5. Every block met its rows there except the one-row settling
aim of ``row_step`` at ss, 100 C and AVDD 1.7 V.

3.3 Supply environment
----------------------

The IP is specified for a chip that holds an analog compute tile, with the IP placed beside the
tile's logic. Each supply domain reaches its board supply through one package pin, and the chip's
own decoupling on the domain sits at the pad end of its grid (``benches/supply_stated.spice``). The
whole, settling and power benches run under these conditions. The board sources are taken as
ideal, which stands for a regulator with its own decoupling on a board ground plane.

The IP's signals stay on the chip. The tile's logic drives CLK, RST_N, the pattern and the code from
the logic grid through 50 Ohm with 100 ps edges, so the benches stand these sources on DVSS. The
decoder's output levels are set above DVSS through 2 kOhm, and the next stage's 1 pF on each output
returns to AVSS. Only the reference pin faces the board, with the tester's 2 uA sink and 1 pF of pin.
Where these sources stood on bench ground, their return current crossed the package and rang the
whole chip against the board near 5.3 GHz at every edge (design note "Run time under the stated
supply environment").

The environment of each domain is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 14 14 18

   * - Domain
     - Grid, block to decoupling
     - Chip decoupling on the domain
     - Its series resistance
     - Package inductance
     - Package series resistance
   * - AVDD
     - 0.2 Ohm
     - 500 pF to AVSS
     - 0.2 Ohm
     - 1.5 nH
     - 0.1 Ohm
   * - AVSS
     - 0.2 Ohm
     - the same 500 pF
     -
     - 1.5 nH
     - 0.1 Ohm
   * - DVDD
     - 0.2 Ohm
     - 1 nF to DVSS
     - 0.1 Ohm
     - 1.5 nH
     - 0.1 Ohm
   * - DVSS
     - 0.2 Ohm
     - both 1 nF
     -
     - 1.5 nH
     - 0.1 Ohm
   * - decoder output cells' supply
     - 0.2 Ohm
     - 1 nF to DVSS
     - 0.1 Ohm
     - 1.5 nH
     - 0.1 Ohm

The values are chosen as follows.

1. Package. Each pin is one bond wire of about 1 mm of 25 um gold (1 nH) and one QFN lead with its
   board via (about 0.5 nH). The series resistance is the loss near the domains' resonances (90 to
   130 MHz), where the skin depth in gold is about 7 um and the wire loses about 0.06 Ohm, plus
   about 0.04 Ohm of lead, solder and via. At 1.6 GHz the same wire loses about 0.2 Ohm. The lower
   figure is taken because more loss would damp the rings that the IP must tolerate. No resistor
   stands across a wire.
2. Grid. About seven squares of met5 (a strap some 400 um long) lie between the block and the
   decoupling of each domain, 0.2 Ohm.
3. Analog decoupling. A chip of this kind places MOS and MIM decoupling along the analog straps of
   the tile, and 500 pF (about 0.06 mm2 of thin-oxide gate) is taken, with 0.2 Ohm for the spread of
   the capacitor and its straps.
4. Logic decoupling. The tile's logic grid holds decap fill and the capacitance of its idle cells,
   about 2 nF for some 1 mm2 of logic. The benches feed the IP's DVDD and the decoder's output cells
   from separate pins so that their power can be read apart, and the 2 nF is split between them, 1
   nF each with 0.1 Ohm. Both return through DVSS.

By estimate from these values the analog domain resonates near 130 MHz and the logic domain near
90 MHz, each at a Q of about 6. The IP adds its own damped capacitance between AVSS and DVSS
(``ground_damper``), because the two ground pins otherwise resonate near 2 to 3 GHz against the
capacitance that the gate rail puts between the domains (design note "Ringing of the ground
wires"). The tile's own switching current on the shared logic grid, the substrate between AVSS and
DVSS, and a second pin for any domain are not modelled.

4. Electrical characteristics
=============================

Conditions are those of section 3 at each corner, with the loads and the supply environment stated
there. The Source column names the run of section 10 and the netlist that it simulated. Extracted
means the drawn unit array extracted with capacitance only and every other block on the schematic
with estimated wire loads. Schematic means that no drawn block is in the circuit, and model means
the behavioural model of section 8. Where a row takes mismatch samples, min and max are taken over
the corners and samples and typ is the mean of the tt samples. An LSB is a step of the differential
output, about 4 mV.

4.1 Static
----------

The static characteristics are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Resolution
     -
     -
     - 8
     -
     - bit
     -
   * - Full-scale current, design
     - 255 units of 2 uA
     -
     - 510
     -
     - uA
     -
   * - Full-scale error against 510 uA
     - no mismatch, pattern 0, read on a resistor ruler
     - 0.013
     - 0.013
     - 0.117
     - %
     - CI, extracted
   * - Mean unit current with mismatch
     - 256 units, 4 seeds a corner
     - 2.010
     - 2.076
     - 2.107
     - uA
     - R1, extracted
   * - Output at full scale, each side
     - code 255, 5 seeds a corner
     - 0.448
     - 0.520
     - 0.602
     - V
     - R1, extracted
   * - Systematic INL, differential
     - no mismatch, every code
     - 1.27e-4
     - 1.27e-4
     - 2.36e-4
     - LSB
     - R1, extracted
   * - Systematic DNL, differential
     - no mismatch, every code
     - 6.2e-6
     - 6.2e-6
     - 1.16e-5
     - LSB
     - R1, extracted
   * - Level error of each output against its line through zero
     - whole circuit, pattern 0, 11 codes
     - 0.100
     - 0.103
     - 0.116
     - LSB
     - CI, extracted
   * - Unit current sigma
     - 4 seeds a corner
     - 2.50
     - 2.79
     - 2.85
     - %
     - R1, extracted
   * - Unit output impedance, with its on switch
     - tt, 2 seeds
     - 16.9
     -
     - 18.1
     - GOhm
     - R4, extracted
   * - Units in the wrong state against the order table
     - every corner and pattern
     -
     - 0
     - 0
     -
     - CI, extracted

The systematic INL and DNL are the same under all four patterns, because with identical units and
no resistance in the extraction the pattern cannot move the systematic transfer. The figure below
shows the transfer and its INL and DNL under each pattern (R6). The curves lie on one another.

.. figure:: plots/static_tt.png

   Static transfer, INL and DNL at tt under each pattern, extracted array, no mismatch (R6).

Over the CI run the worst level error was 0.102 LSB at tt (pattern 2) and 0.118 LSB at ff
(pattern 2), and the worst full-scale error 0.124 % at ff (pattern 0). The steering rows' rail plates
raised the level error by about 0.03 LSB, because the rail with its larger capacitance returns more
slowly after the full-scale steps (design note "Output move with the code held"). The full-scale error is held
without mismatch. With mismatch the mean unit current runs about 5 % over 2 uA, so the full scale
under mismatch is held by no row (section 11).

The unit's DC output impedance alone, without its switch, is 310 MOhm at ss, 515 MOhm at tt and
790 MOhm at ff (design note "Unit output impedance at the slow corner"). The on switch, saturated,
cascodes it further to the figure in the table. The AVDD drop across the drawn straps is 0.014 mV
at worst (CI), far under the 1 mV that would give about 0.1 LSB of INL through the gradient.

4.2 Dynamic
-----------

The dynamic characteristics are given below. Settling counts from the falling edge of CLK, the edge
that moves the switches, and is judged against the static level of the code.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Full-scale settling to 0.5 LSB, 0 to 255
     - ss, settling bench, static reference
     -
     -
     - 11.28
     - ns
     - CI, extracted
   * - Full-scale settling to 0.5 LSB, 255 to 0
     - ss, settling bench, static reference
     -
     -
     - 12.43
     - ns
     - CI, extracted
   * - Full-scale settling to 0.5 LSB, 0 to 255, running code stream
     - whole circuit, pattern 0, code 63 loaded 10 ns in
     - 7.97
     - 9.58
     - 11.33
     - ns
     - CI, extracted
   * - Differential move at a falling edge that latches an unchanged code
     - whole circuit, pattern 0, codes 0 and 255
     - 0.068
     - 0.069
     - 0.072
     - LSB
     - CI, extracted
   * - Differential peak-to-peak move over a whole cycle with the code held
     - whole circuit, pattern 0, codes 0 and 255, three edges each
     - 0.167
     - 0.171
     - 0.173
     - LSB
     - CI, extracted
   * - Move of one output at a falling edge that latches an unchanged code
     - whole circuit, pattern 0, codes 0 and 255, LSB of one output
     - 0.54
     - 1.03
     - 1.24
     - LSB
     - CI, extracted
   * - Bias line kick 18 ns after a full-scale step, as output error
     - ss, VBP (VBC 0.0006 LSB)
     -
     -
     - 0.0068
     - LSB
     - CI, extracted
   * - AVSS bounce, peak
     - whole circuit, pattern 0
     - 48.9
     - 63.1
     - 85.3
     - mV
     - CI, extracted
   * - DVSS bounce, peak
     - whole circuit, pattern 0
     - 24.8
     - 33.5
     - 41.0
     - mV
     - CI, extracted

Over the CI run the worst full-scale settling of the whole circuit was 11.34 ns at ss (pattern 2),
the worst capture move 0.072 LSB at ss (pattern 0), and the worst held-code move 0.177 LSB at tt
(pattern 3), against a row of 0.5 LSB. The held-code move is the differential peak-to-peak over the
last whole cycle of code 0 or 255 held for three edges. Each clock edge moves DVSS against AVSS, the
rail follows through the slices' capacitance to DVSS, and every U follows the rail. The 0.6 pF plate
of each steering row to AVSS took the move from 0.243 to about 0.17 LSB (design note "Output move
with the code held"). In that run the whole bench printed an AVSS bounce of 49 to 85 mV and a DVSS
bounce of 25 to 41 mV from ss to ff, and the settling bench 49 mV and 25 mV. The plates raise the
AVSS bounce at the large steps by 5 to 9 mV, because more of the gate charge closes its loop through
them. No row holds the
bounce or the move of one output, which the differential output cancels. The figure below, from R3
at 6dd5fda before the decoder's supply load, shows both steps
of the settling bench against the 0.5 LSB band, before the row plates.

.. figure:: plots/settling_ss.png

   Full-scale steps at ss against the static level of each code, stated supplies, extracted array
   (R3).

4.3 Supply rejection
--------------------

The rejection of AVDD ripple at code 128, worst from 1 kHz to 10 MHz, is given below. At code 128
exactly 128 units stand on each side, so the differential figure is set by mismatch and each row
takes three seeds a corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 7 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Differential rejection
     - code 128, 3 seeds a corner
     - 50.3
     - 52.9
     - 55.6
     - dB
     - R2, extracted
   * - Single-ended rejection, worse side
     - code 128, 3 seeds a corner
     - 22.5
     - 24.0
     - 25.4
     - dB
     - R2, extracted

The figure below gives the rejection against the ripple frequency for every seed at each corner.
The worst point of each curve lies at the top of the band, and the lowest lies at ss.

.. figure:: plots/psrr.png

   Differential and single-ended rejection of AVDD ripple at code 128, three seeds at each corner,
   extracted array (R2).

4.4 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
the clocked DAC is an estimate from ``.noise`` at code 128 with the gate drive held static. The
differential output density, taken as the flat density that holds the integrated noise from 2.5 kHz
to 25 MHz, is 9.11 and 9.16 nV/sqrt(Hz) in the two samples at tt (R4, extracted). Integrated over
that band it is about 46 uV rms, about 0.01 LSB. In a copy of the array deck without mismatch the
density fell from 68 nV/sqrt(Hz) at 1 kHz to 9.1 nV/sqrt(Hz) above 1 MHz, with its flicker part from
the unit sources, and the loads alone gave 5.7 nV/sqrt(Hz) (design note "Model bench"). The loads'
own density over 4kTR was 0.9999 in both samples, which shows that the kit resistors make noise in
that run. The model turns the density into a median SNR of 49.8 dB (section 8).

4.5 Internal levels and margins
-------------------------------

The margins of the unit stack are given below. Each is the least over the 256 units at codes 0, 128
and 255 in each of five mismatch samples a corner, with the samples' range of that least (CI). The
source and cascode are read on the extracted array's own devices, the switches on the schematic
array, because they belong to another cell.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 14 7 14

   * - Parameter
     - Conditions
     - ss
     - tt
     - ff
     - Unit
     - Source
   * - Least source above saturation
     - 5 seeds a corner
     - 45.0 to 61.5
     - 78.9 to 95.2
     - 129.7 to 145.8
     - mV
     - CI, extracted
   * - Least cascode above saturation
     - 5 seeds a corner
     - 149.4 to 201.7
     - 277.1 to 336.3
     - 375.7 to 439.0
     - mV
     - CI, extracted
   * - Least on switch above saturation
     - 5 seeds a corner
     - 198.3 to 240.9
     - 160.5 to 195.6
     - 60.6 to 77.8
     - mV
     - CI, schematic
   * - Gate high level at DC
     - 5 seeds a corner
     - 0.926
     - 1.067
     - 1.239
     - V
     - R1, extracted

The source is the least of the three at ss, and the project's 50 mV row misses there on one sample
(section 11). The source's room does not depend on U: it is the VBC diode's V_SG less the unit
cascode's and the source's V_DSAT, so the diode's spread and each cascode's threshold set it. At ss,
100 C and AVDD 1.7 V the servo closes and lifts U with the full-scale output, and the least cascode
margin fell to 39.8 mV over five samples (schematic). The switch is least at ff, and 43.3 mV at ff,
100 C and AVDD 1.7 V (design note "Least-unit headroom"). The rail VLOW is given in section 7.

4.6 Power
---------

The supply power at tt under pseudo-random codes at 50 MS/s is given below (CI). AVDD and the IP's
DVDD (the latches, their gate drivers and the row clock buffers) are simulated. The decoder's power
comes from OpenSTA on its routed netlist at the tt Liberty corner, with every pin's activity taken
from a gate-level run of the power bench's codes, and with each output loaded by the floorplan's
longest route and the latch pin. The benches' stand-in output cells draw the charge of the decoder's
output share on a supply of their own, so that figure is printed as a check and not added.

===========================================  ==========  ==========  ==========================
Supply                                       Power       Unit        Source
===========================================  ==========  ==========  ==========================
AVDD                                         1.131       mW          CI, extracted
DVDD of the IP                               0.480       mW          CI, extracted
Decoder logic and clock tree                 0.339       mW          CI, routed, OpenSTA
Decoder output cells and their loads         0.413       mW          CI, routed, OpenSTA
Total, decoder included                      2.363       mW          CI
Stand-in output cells, each route (check)    0.252       mW          CI, schematic
===========================================  ==========  ==========  ==========================

The total meets the specification's 3 mW. The gate-level run has no delays, so glitches in the
decoder are not counted. Every transient bench draws the decoder logic's charge, 2.09 pF times DVDD
at each rising CLK edge, from the decoder's DVDD into DVSS, as a pulse that rises with the clock's
edge and decays with a time constant of its 0.16 ns output transition time over ln 2, and carries
the stand-in output cells as routed (design notes "Decoder power" and "Whole-circuit runs stopped
by the decoder's supply load").

5. Timing
=========

The IP runs from one clock. The decoder registers the code and the pattern at the rising edge of
CLK, its outputs settle in the first half of the cycle, and every latch captures its unit control at
the falling edge. The timing is given below.

.. list-table::
   :header-rows: 1
   :widths: 42 10 10 10 8 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - CLK frequency
     -
     - 50
     -
     - MHz
     -
   * - Code and PSEL set-up to the rising CLK edge, as driven in the benches
     - 10
     -
     -
     - ns
     - benches
   * - Code and PSEL hold after the rising CLK edge, as driven in the benches
     - 10
     -
     -
     - ns
     - benches
   * - Setup slack of the routed decoder, inputs moved at the falling edge, slow and fast Liberty
     - 0.09
     -
     -
     - ns
     - R9, routed
   * - Hold slack of the routed decoder, slow and fast Liberty
     - 9.13
     -
     -
     - ns
     - R9, routed
   * - Latch set-up of the unit control to the falling CLK edge, ss
     -
     - 0.48
     -
     - ns
     - R10, schematic
   * - Latency, rising CLK edge that samples a code to the falling edge that steers it
     -
     - 10
     -
     - ns
     - 50 % duty
   * - Full-scale settling after that falling edge, ss
     -
     -
     - 12.44
     - ns
     - CI, extracted

The benches move the code and pattern at a falling edge, half a cycle before the rising edge that
samples them. The decoder in the benches runs in d_cosim with Verilator, so its own timing comes
from the flow (R9). Its constraints time the inputs from the falling edge, and every unit control
against the falling edge with 5.75 ns of output delay: the latch's set-up at ss rounded up to
0.50 ns, the row clock buffer's 0.25 ns, and 5 ns of margin. Each output carries the latch pin
(3.5 fF) and the floorplan's longest route to a latch (226 um, 48.6 fF). The routed decoder meets
these with 0.09 ns of setup slack at the slow Liberty corner (ss, 100 C, 1.60 V, maximum RC) and
2.87 ns at the fast one, with 5 % derate, so its controls settle at least 5.09 ns before the
latches capture. A code sampled at a rising edge is settled within 22 ns of that edge at ss, half a
cycle of latency and 12.44 ns of settling.

6. Power-up and reset
=====================

The gate rail starts by itself. With AVDD and IREF ramped from zero in 10 us, VLOW stands within
0.0054 mV of its operating point at 150 us at every corner, with the steering rows' plates on the
rail (CI, schematic, row gate_low_startup at most 5 mV). The rail's start-up is shown below (R8,
schematic, before the row plates). During the ramp the rail rises to
several hundred millivolts before the clamp and the follower take hold, and it comes within 2 mV of
its operating point 53.0 us after the start of the ramp at tt, 60.7 us at ss and 44.6 us at ff. The
bench takes time steps of up to 5 us there, so these times are good to a few microseconds.

.. figure:: plots/rail_startup.png

   Gate rail start-up with AVDD and IREF ramped from zero in 10 us, at each corner (schematic, R8).

At the operating point the latches are metastable, so the units stand half steered and the output
is not defined. RST_N clears the decoder's register, and the first falling edge of CLK after reset
latches code 0 into every unit, from which the output is defined. The reset test (R12, Icarus)
starts the decoder with every input unknown, the clock included, and asserts RST_N. No unit control
is unknown after reset, nor after the first rising edge with the code and pattern known. The step out of the half-steered
state rings the grounds and the gate rail, so the first few levels read low or high. The error of
OUTN at code 0 after each falling edge, at ff, pattern 0, against its reading after the fifteenth
edge, is given below (design note "Level reference and start-up of the whole bench", an LSB of
1.786 mV on one output).

=============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Falling edge   1       2       3       4       5       6       7       8       10
=============  ======  ======  ======  ======  ======  ======  ======  ======  ======
Error (LSB)    +0.300  -0.179  -0.005  -0.050  -0.024  -0.023  -0.016  -0.012  -0.007
=============  ======  ======  ======  ======  ======  ======  ======  ======  ======

From the fifth edge on the error stays within 0.025 LSB. The whole bench therefore holds code 0 for
four falling edges before it reads any level. At ss the operating point already holds code 0 and no
move occurs.

VBP is filtered to AVDD with a time constant of about 15 us at ss (about 2 MOhm beside 4 pF of its
own and 2.3 pF of the array's gates). The time to reach full scale within 0.5 LSB after power-up is
set by it and has not been measured on the whole circuit. The benches that need a settled DC state
run a power-up transient of 200 us first.

A cold operating point of a mismatched array can settle in a second DC state, with VBP and the IREF
node at AVDD, VLOW at DVSS, both outputs near 1.79 V and 13.9 mA from AVDD (section 11).

7. Gate rail
============

The rail's level and its answer to load are given below, on the rail generator with its bias alone,
the steering rows' 32 plates behind their wiring, and the gate drivers' charge, sink and load step as
bench sources (CI, schematic, no mismatch).

=================================================  ======  ======  ======  ======
Parameter                                          ss      tt      ff      Unit
=================================================  ======  ======  ======  ======
VLOW above DVSS at the operating point             87.1    98.5    141.8   mV
Peak of the 1.75 pC kick of a full-scale step      35.2    39.1    44.4    mV
Back within 2 mV after the kick                    6.9     5.8     3.7     ns
Deviation for a 10 uA load step                    0.39    0.47    0.72    mV
Ring-back after the load step                      1.3     1.8     2.8     %
=================================================  ======  ======  ======  ======

With mismatch the rail moves with the replica and the servo's offset. Over the five samples of the
headroom bench at each corner it lay between 68 and 101 mV at ss, 77 and 117 mV at tt, and 130 and
163 mV at ff (R1, extracted).

The rail holds two loops. The follower's inner loop holds VLOW against the gates' charge, and the
replica servo regulates only where its target lies above the clamp. Each loop is broken at a gate in
an ``.ac`` loop-gain bench with the rail loaded as in use (design note "Gate rail loops and margins
with mismatch"). The margins are given below, nominal and over three mismatch samples a corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Parameter
     - ss
     - tt
     - ff
     - Unit
     - Source
   * - Follower unity-gain frequency, 3 seeds
     - 82.5 to 85.1
     - 74.9 to 76.3
     - 55.2 to 56.2
     - MHz
     - CI, schematic
   * - Follower phase margin, 3 seeds
     - 65.1 to 65.9
     - 72.5 to 72.9
     - 81.3 to 81.4
     - deg
     - CI, schematic
   * - Follower gain margin, 3 seeds
     - 68.8 to 69.2
     - 69.1 to 69.5
     - 70.2 to 70.4
     - dB
     - CI, schematic
   * - Servo loop gain at DC, nominal
     - -17.7
     - -14.2
     - -2.0
     - dB
     - R1, schematic
   * - Servo closed, draws
     - 0 of 60
     - 0 of 60
     - 3 of 5
     -
     - R13, schematic
   * - Servo phase margin where closed, 3 samples
     -
     -
     - 118.4 to 127.8
     - deg
     - CI, schematic
   * - Servo gain margin where closed, 3 samples
     -
     -
     - 41.0 to 41.9
     - dB
     - CI, schematic

The loop benches carry the steering rows' 32 plates behind their wiring, which lower the follower's
crossover and damp it. In the CI run the follower's least phase margin was 65.1 degrees at ss
(seed 3) and its least gain margin 68.8 dB at ss (seed 2), against rows of 45 degrees and 10 dB. Its
phase reaches -180 degrees only near 10 GHz, so the bench sweeps to 100 GHz. The servo rests on its clamp
at every corner in the nominal circuit and closes at some crossings and, with mismatch, at ff. Its
bench draws fixed seeds in each sample until the servo closes, up to 20, and the rows
gate_low_servo_phase and gate_low_servo_gain hold the closed draw's margins in three samples at ff.
At tt and ss none of the 60 draws closed, so no row holds a servo margin there. The servo closes
nominally at three crossings (ss and ff at 100 C and AVDD 1.7 V, and ff with resistors and
capacitors high), where over three samples its phase margin was 87.0 to 126.2 degrees and its gain
margin 40.5 to 43.3 dB (design note "Gate rail loops and margins with mismatch", section 3). The
follower's least phase margin over the crossings was 51.5 degrees at ss with low resistors and
capacitors (design note "Record of runs", section 5).

8. Linearity yield and the behavioural model
============================================

8.1 Model
---------

The model (``model/dac.py``, ``model/spectrum.py``) gives unit i the current

.. code-block:: text

    I_i(V) = I_u (1 + e_i + g_i) - V / Z_u

where e_i is drawn at the unit sigma, g_i is the gradient and V is the voltage of the output that the
unit is steered to. Each output is solved with its own load, V_s = R_s sum I_u (1 + e + g) / (1 +
n_s R_s / Z_u) over the n_s units on that side, and the figure is V(OUTP) less V(OUTN). INL and DNL
are taken against the endpoint line. The unit order of each pattern comes from the order table
(``model/order.py``), so the spare stays on OUTN. The yield is the share of 1000 fixed-seed arrays
whose best pattern keeps the INL magnitude under 0.5 LSB. The SFDR is that of a coherent sine of 67
cycles in 4096 samples at 50 MS/s through each array's static transfer, with white noise of the
measured output density over the Nyquist band added as a seeded sequence, and the figure is the
median over the arrays of the best pattern's SFDR.

The bench ``model`` takes the model's parameters from two ngspice runs at the row's corner and
mismatch sample. The array run reads the 256 unit currents of the mismatched array (sigma), both
loads and the differential output noise from ``.noise``, without KLU, which ngspice refuses for a
noise analysis. The unit run gives Z_u of one unit with its on switch, the load and the unit
current's sensitivity to its own AVDD, which turns the AVDD drop of the drawn straps at each unit
tap into the gradient. The loads' own noise density over 4kTR is held by the project row load_noise
(design note "Model bench").

The bench ``agreement`` sweeps every code of one mismatched array a sample and reads its 256 unit
currents with their own ammeters in the same ngspice run, under pattern (sample mod 4), because
ngspice draws mismatch in instance order and two decks with one seed hold two different arrays. The
model is fed those currents and Z_u, and the bench prints the difference of the two maximum INL
figures (row agreement). The project row step_check holds each differential code step of the sweep
against the unit current that the order table turns on there, which shows that the model was fed
the swept array. Fed another sample's currents, four sweeps still passed agreement (0.060 to 0.083
LSB) and failed step_check (11.4 to 13.2 %). Both benches take their first operating point from a
200 us power-up transient (design note "Agreement bench").

8.2 Yield and SFDR
------------------

The model's figures at the sigma that the model bench measured on the extracted array at tt are
given below (R4, identical to the CI run). Both samples are model figures over 1000 arrays drawn
from seed 1.

=============================================  ===========  ===========  ======
Figure                                         Sample 1     Sample 2     Unit
=============================================  ===========  ===========  ======
Unit sigma, array of the sample                2.78         2.76         %
Mean unit current                              2.107        2.109        uA
Load                                           1014.7       1001.3       Ohm
AVDD sensitivity of a unit                     6.16         6.05         1/V
INL yield, best of four patterns               98.7         98.9         %
INL yield, pattern 0 alone                     87.7         88.0         %
Median of the best pattern's max INL           0.291        0.293        LSB
Median SFDR, best of four                      64.77        64.84        dB
Median SNR                                     49.81        49.82        dB
=============================================  ===========  ===========  ======

The specification's rows are a yield of at least 85 % best of four, met, and a median SFDR of at
least 60 dB as a stretch row, met. In the agreement bench of the CI run the ten arrays' maximum INL
ran from 0.218 to 0.426 LSB on the transistors and agreed with the model within 0.00024 LSB, against
a row of 0.1 LSB. CI runs it on the extracted array, which at DC is the schematic's circuit, and a
run on the schematic array agreed within 0.00019 LSB (design note "Agreement bench").

The comparison with "Linearity Enhancement in Digital-to-Analog Converters Using a Modified
Decoding Architecture", section IV, at its unit sigma of 3.5 % is given below. The figures come from
``python3 -m model`` at commit e427406 (model, 1000 arrays from seed 1, 1 kOhm loads, Z_u 310 MOhm,
the loads' 4kTR as noise), which took 0.9 s on one core. The paper draws its four orderings at
random, while the four patterns here form a cyclic Latin square.

=========================================================================  =======  =========
Figure                                                                     Model    Published
=========================================================================  =======  =========
Arrays of 1000 within 0.5 LSB, one fixed pattern (conventional decoder)    637      665
INL yield, best of four orderings                                          89.3 %   89 %
Median SFDR, best of four                                                  62.7 dB
=========================================================================  =======  =========

Over seeds 1 to 20 the single-pattern count averaged 648 of 1000 with a spread of 20 arrays, so the
published 665 lies within the spread of the draw. At 3.0 % the same command gives 80.7 % for one
pattern and 96.9 % best of four. The figure below gives the yield against sigma with the published
points, the specification's limits and the sigma measured at tt.

.. figure:: plots/yield_sigma.png

   Model INL yield against unit sigma, one pattern and best of four, with the published points
   (model, R7).

The spread of SFDR over the 1000 arrays at the inputs of sample 1 is shown below. Choosing the best
of four patterns moves the whole distribution up, not only its median. The pile near 67 dB is the
SFDR of the quantised 8-bit sine itself (67.4 dB through an ideal transfer), which every array with
a small enough INL reaches.

.. figure:: plots/sfdr_spread.png

   Model SFDR over 1000 arrays at the figures of R4 sample 1, pattern 0 alone and best of four
   (model, R7).

9. Layout
=========

The unit array is drawn by ``layout/unit_array.py`` (klayout.db) as four 8 x 8 quadrants inside a
ring of 68 dummy units, 18,836 um2 in all, with the u routes on met3 in the column channels and an
AVDD mesh on met4 and met5 fed from both sides. In the CI run ``signoff run
signoff/unit_array.toml`` ended SIGNOFF PASS, with its DRC, LVS, extraction, u-net load and planted
cascode-gate fault checks passed. The other blocks are not drawn. Their areas are given below where
they are known.

================================================  ==========  ==========================================
Part                                              Area        Basis
================================================  ==========  ==========================================
``unit_array`` with its dummy ring                18,836 um2  drawn
Gate rail MIM, 20 pF, two 70 x 70 um plates       9,800 um2   schematic sizes
``ground_damper`` MIM, 20 pF, and 8 Ohm of met1   9,800 um2   schematic sizes
Decoder, 755 cells                                5,393 um2   routed, R9; 73 % of a 130 x 60 um core
================================================  ==========  ==========================================

Each MIM part takes about half the area of the drawn array.

.. figure:: plots/unit_array.png

   The drawn unit array, generated by ``layout/plot_layout.py`` from ``build/gds/unit_array.gds``.

10. Characterization
====================

The DC and AC benches (static, psrr, unit_mc, headroom, model, agreement) leave the 256 latches out,
because a latch is bistable at an operating point. Each gate driver is driven instead by two bench
sources at 0 or DVDD through 10 kOhm, chosen by the code. The ``row_step`` bench holds eight real
latches beside one such stand-in slice in one transient, and their gate levels agree within 0.022 mV
at tt, ss and ff (design note "Stand-in gate drive"). The static sweep is one ``.dc`` of the code
with the real gate rail, run with ngspice's compatibility mode cleared once the deck is read, so
that Newton starts each code from the one before (design note "Run time of the static sweep"). The
transient benches (whole, settling, power) carry every latch and the decoder in d_cosim, and reach
ground through separate AVSS and DVSS pins, each with its own grid, bond wire and lead.

The whole bench reads each level against AVSS from its saved waveform, as the mean from 18 to 19.75
ns after the edge that latches the code. It holds code 0 for four falling edges before its code
sequence, and both lines are anchored in cycles after that start-up ring (design note "Level
reference and start-up of the whole bench"). Its stimulus is written by
``benches/make_whole_stimulus.py`` from the sequence in ``measure/figures.py``.

The figures of this datasheet come from the runs below. The CI run at 20cc6fb simulates the
committed circuit. The runs at 6dd5fda simulate the circuit before the decoder's supply load, the
routed decoder's output cells, the steering rows' rail plates and the VBC diode of 1.48/7.5; their
figures of the static, rejection and model benches move little with those, and the transient, gate
rail and margin figures that do are taken from the CI run, except the plots and where the
text names R1, R3 or R5. The ``signoff`` tables label rows of the extracted array "met
on the schematic" (section 11), and the netlists named in section 4 are those that the runs held.

.. list-table::
   :header-rows: 1
   :widths: 8 62 14 16

   * - Run
     - Command
     - Commit
     - Netlist
   * - CI
     - ``.ci/run`` on a fresh clone, every row at its corners, patterns and samples (design note
       "Record of runs", section 1)
     - 20cc6fb
     - extracted, schematic and model as each row
   * - R1
     - ``signoff sim signoff/hohen_steer.toml headroom gate_low gate_low_loop unit_mc static
       --corner tt,ss,ff -j 2``
     - 6dd5fda
     - extracted, gate rail benches schematic
   * - R2
     - ``signoff sim signoff/hohen_steer.toml psrr --corner tt,ss,ff``, swept again by
       ``measure/datasheet_plots.py``
     - 6dd5fda
     - extracted
   * - R3
     - ``signoff sim signoff/hohen_steer.toml settling --corner ss``
     - 6dd5fda
     - extracted
   * - R4
     - ``signoff sim signoff/hohen_steer.toml model --corner tt --samples 2``
     - 6dd5fda
     - extracted, then model
   * - R5
     - ``signoff sim signoff/hohen_steer.toml whole --corner tt,ss,ff --at psel=0 -j 2``
     - 6dd5fda
     - extracted
   * - R6
     - ``make static-patterns``, that is ``signoff sim signoff/hohen_steer.toml static --corner tt
       --at psel=0,1,2,3``
     - 6dd5fda
     - extracted
   * - R7
     - ``python3 -m measure.datasheet_plots``, the model package at the published settings and at
       the figures of R4
     - 6dd5fda
     - model
   * - R8
     - ``signoff sim signoff/hohen_steer.toml gate_low --corner tt,ss,ff -j 2``, run again by
       ``measure/datasheet_plots.py`` with the rail's waveform written
     - 6dd5fda
     - schematic
   * - R9
     - ``make flow`` and ``signoff sim signoff/hohen_steer.toml flow``: the decoder through the stock
       OpenROAD flow on sky130hd, timed at the slow and fast Liberty corners
     - b835cd6
     - routed, extracted RC
   * - R10
     - ``signoff sim signoff/hohen_steer.toml latch_timing --corner ss``
     - 1810cae
     - schematic
   * - R11
     - ``signoff sim signoff/hohen_steer.toml power --corner tt``, with the decoder's power from
       OpenSTA (``make power``)
     - 523235f
     - extracted, decoder routed
   * - R12
     - ``signoff sim signoff/hohen_steer.toml reset``
     - 1810cae
     - RTL in Icarus
   * - R13
     - ``signoff sim signoff/hohen_steer.toml gate_low_servo --corner tt,ss,ff --samples 3``
       (design note "Gate rail loops and margins with mismatch", section 3)
     - a5e060f, 2633e58
     - schematic

``make plots`` makes R2, R3, R4, R6 and R8 and the plots, and ``python3 -m measure.datasheet_plots`` draws the
plots again from those runs. The runs' times are recorded in the design note "Record of runs".

11. Known limits
================

The open items of ``signoff/pending`` are listed below. Each is printed by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Limit
   * - ``unit_array-netlist-label``
     - The tables that ``signoff`` writes call the rows of deck benches whose cell is unit_array
       (unit_sigma, settling) "met on the schematic", while unit_array was simulated
       extracted. This is a fault of the tool, and the run's own note lists only the other blocks
       as schematic.
   * - ``ci-time``
     - CI took 79.3 min on 8 cores at 20cc6fb, against the specification's 30 min aim and the
       plan's 45 min bound. Its twelve whole runs ran three at a time as memory allows. Five attempts on the run time of a whole run are recorded, and none
       reaches what 30 min would need (design note "Run time under the stated supply
       environment", section 10).
   * - ``headroom``
     - The least of the 256 units sits about 45 mV above saturation at ss (source, extracted
       array) and about 40 mV at ss, 100 C, AVDD 1.7 V (cascode, schematic), against the project's
       50 mV row. Every device stays saturated. The VBC diode trades the two corners, and the
       reference's mismatch moves the rail where the servo closes (section 4.5, design note
       "Least-unit headroom").
   * - ``rail-false-state``
     - A cold operating point of a mismatched array can settle in a second DC state (section 6),
       in 4 of 10 agreement arrays rising from code 0 and 3 of 10 falling from 255. The model and
       agreement benches start from a 200 us power-up transient instead. The transient benches
       power up into the working state, but whether any power-up sequence can reach the second
       state has not been analysed.
   * - ``fs-mismatch``
     - The full-scale error is held without mismatch. With mismatch the mean unit current read by
       the model bench at tt was 2.107 and 2.109 uA, about 5 % over 2 uA, so the full scale under
       mismatch is held by no row (section 4.1).

Two more limits stand outside that list. The one-row bench ``row_step`` misses its own 15 ns aim
at ss, 100 C and AVDD 1.7 V (17.7 ns), which is not the specification's settling row. The absolute
maximum ratings of section 3.1 are not characterized.

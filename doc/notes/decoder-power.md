# Decoder power and supply load

## 1. Design

The decoder's power comes from OpenSTA on the routed netlist of the flow (`6_final.v` with its
SPEF and SDC) at the tt Liberty corner, 25 C and 1.8 V. Its switching activity comes from an
Icarus run of that netlist with the kit's cell models (`power/activity.sv`), which applies the
power bench's codes, pattern, reset and clock and dumps every cell pin over the bench's 40 to
200 ns window. `make power` runs the three steps and writes `build/power`. The post script of the
power bench reads that folder and fails if a report is missing or unreadable, if any pin lacks
simulated activity, or if OpenSTA ran another clock than the bench.

The power bench prints the figures below.

| Figure | Content |
|---|---|
| `avdd_mw` | AVDD, simulated |
| `dvdd_mw` | the IP's DVDD (latches and row clock buffers), simulated, less the decoder load |
| `decoder_mw` | the decoder from OpenSTA, taken to the bench's DVDD as C V^2 |
| `decoder_outputs_mw` | its cells that drive the 256 outputs, with their wire and latch loads |
| `decoder_logic_mw` | the rest of the decoder, clock tree included |
| `decoder_load_mw` | the supply load drawn in the bench, which must equal `decoder_logic_mw` within 5 % |
| `dcells_mw` | the bench's stand-in output cells (`decoder_outputs.spice`), simulated |
| `power_mw` | `avdd_mw + dvdd_mw + decoder_mw` |

The stand-in output cells draw the charge that OpenSTA counts in `decoder_outputs_mw`, so
`dcells_mw` is printed and left out of the total. OpenSTA loads each output with the flow's
longest route (48.6 fF) and the latch pin (3.5 fF), while each stand-in cell drives its own
output's route (15.1 to 48.6 fF, section 6), so the total takes the larger of the two estimates.

Every transient bench (whole, settling, power) draws the logic's charge on VDDD and DVSS inside
`decoder_cosim.spice`. At each rising edge of CLK a B source draws `decoder_ceff * dvdd`, as a
pulse whose half-height width is about the mean output transition time (`decoder_edge`): the rate
at which a first-order lag of time constant decoder_edge over ln 2 follows a smooth step of CLK,
so that the draw follows the settling bench's irregular clock. Section 4 and the design note
"Whole-circuit runs stopped by the decoder's supply load" give the forms tried before it. The output cells are left
out of this charge, because the stand-in cells already draw theirs on a pin of their own. The two
parameters are committed beside the load, and a test holds them to the OpenSTA result in
`build/power` within 0.1 %.

## 2. Results

The table below gives the power bench at tt (`signoff sim`, schematic except the extracted array,
decoder from OpenSTA on the routed netlist of the flow run at 6dd5fda, commit 7a307cb).

| Figure | Value |
|---|---|
| `avdd_mw` | 1.131 mW |
| `dvdd_mw` | 0.492 mW |
| `decoder_mw` | 0.742 mW |
| `decoder_outputs_mw` | 0.393 mW |
| `decoder_logic_mw` | 0.349 mW |
| `decoder_load_mw` | 0.349 mW |
| `dcells_mw` | 0.112 mW |
| `power_mw` | 2.365 mW |
| `avss_bounce_mv` | 36.6 mV |
| `dvss_bounce_mv` | 18.9 mV |

The logic's share gives `decoder_ceff` = 2.155 pF, 3.88 pC an edge at 1.8 V, and `decoder_edge`
= 0.229 ns, so the draw peaks near 17 mA.

## 3. Activity

A first cut read the activity from an Icarus run of the RTL. OpenSTA then annotated only the 268
ports of the synthesized stand-in (of 1,724 pins) and propagated the rest, and it gave 0.552 mW
against 0.232 mW with every pin annotated from the gate-level run. The gate-level run has zero
delays and no glitches, so glitch power is not counted.

## 4. Load

Three forms of the load were tried in a short deck (`tests/cases/decoder_supply.sp`) that draws
on a clock with a 70 ns stop, against 1.225 pC an edge.

| Load | Charge a rising edge | Cause |
|---|---|---|
| charge times `ddt()` of one clock ramp, clipped positive | 2.75 to 2.91 pC | ngspice's `ddt()` lags one time step, so the current held its last value over the 0.5 ns step after the ramp |
| a 1 pF capacitor on the ramp, its current copied | rings at 1.8 mA between edges | the trapezoidal rule rings on a capacitor driven by an ideal ramp, because the ramp's end is no breakpoint |
| triangle of two ramps | 1.272 to 1.288 pC | the triangle's end fell inside a 0.32 ns step |

The fix was a third bridge whose only task was a time point where the triangle ends. The same deck
then drew 1.22533 pC at every rising edge and nothing on falling edges or while the clock stops,
and the test holds it within 0.2 % at DVDD 1.7 and 1.9 V. That form stopped 8 of the 12 whole
runs of a CI run; the design note "Whole-circuit runs stopped by the decoder's supply load" gives
the cause and the form that replaced it, which reads only analog nodes. That form draws
3.76463 pC an edge at 1.8 V in the deck against 3.76506 pC (3.77117 pC at the first edge) (with a 10 ps largest step in the deck,
since nothing else there limits the step).

## 5. Effect on the transient benches

The whole bench at tt under pattern 0 ran with the load (commit 7a307cb) and without it (commit
6dd5fda).
Every level window moved by at most 0.020 LSB single-ended and 0.010 LSB differential. The load
edge 10 ns into the full-scale step moved DVSS by 5.3 mV instead of 2.2 mV and AVSS by 2.7 mV
instead of 1.6 mV, and the disturbance there, which already set `fs_settle_ns`, lasted longer.

| Figure | Without the load | With the load |
|---|---|---|
| `level_error_lsb` | 0.0650 | 0.0623 |
| `fs_settle_ns` | 10.60 | 10.90 |
| `capture_diff_lsb` | 0.070 | 0.085 |
| `avss_bounce_mv` | 56.7 | 56.5 |
| `dvss_bounce_mv` | 28.2 | 27.5 |

The settling bench at ss ran the same two ways. The static levels at the end of each hold moved
by under 1e-5 LSB. The load edge 10 ns into the down step moved DVSS by 9.7 mV instead of 6.7 mV,
and the step's tail, still 0.97 LSB from its level at 11 ns, stood 0.07 LSB further out there, so
the step entered its 0.5 LSB band 0.15 ns later.

| Figure | Without the load | With the load |
|---|---|---|
| `settle_up_ns` | 11.66 | 11.71 |
| `settle_down_ns` | 12.00 | 12.15 |
| `bias_kick_lsb` | 0.0115 | 0.0121 |
| `avss_bounce_mv` | 45.0 | 44.5 |
| `dvss_bounce_mv` | 22.3 | 22.3 |

## 6. Output cells as routed

The stand-in output cells were buf_1 driving 15 fF, from an estimate of about 100 um of met1 made
before the flow existed. The routed decoder drives every output with a buf_4, and the floorplan's
routes from the decoder to the slices run 70 to 226 um (15.1 to 48.6 fF at the platform's met3
capacitance). The cells are now buf_4, and `benches/make_decoder_outputs.py` writes each output's
route from `flow/output_wire.py`. The supply load's two values were taken again from the flow as
merged (2.0917 pF and 0.155 ns).

The table below compares runs with the supply load, before (buf_1, 15 fF) and after (buf_4, each
route), schematic except the extracted array.

| Figure | Before | After |
|---|---|---|
| settling ss: `settle_ns` | 12.15 | 12.45 |
| settling ss: `dvss_bounce_mv` | 22.3 | 23.0 |
| whole ff, pattern 1: `level_error_lsb` | 0.076 (CI at e427406, no load) | 0.084 |
| whole ff, pattern 1: `capture_diff_lsb` | | 0.089 |
| whole ff, pattern 1: `dvss_bounce_mv` | | 40.8 |

The settling bench loads the other full-scale code at the rising edge 10 ns after each step, so
all 256 outputs switch there and move about 16 pC (9 pF of wire and latch pins at 1.8 V) through DVSS, besides the logic's
3.8 pC. That charge returns through DVSS, on which the latches' low level and the gate rail stand,
while the step's tail is still about 1 LSB out, and the tail enters its 0.5 LSB band 0.3 ns later.
The path from DVSS to the outputs was not traced further in these runs. A running code stream that changes every
control in one cycle does the same, so the figure is kept as it is. The whole bench's level error
moved by 0.008 LSB, under the 0.05 LSB at which the charge's path would need a remedy.

With the load as the rate of a first-order lag (design note "Whole-circuit runs stopped by the
decoder's supply load"), the CI run at ae62f09 gave a level error of 0.0755 LSB, `fs_settle_ns` of
10.79 ns and `capture_diff_lsb` of 0.082 at tt under pattern 0, with a DVSS bounce of 33.7 mV.

# Headroom bench on the extracted array

With `unit_array` given its layout and `parasitics = "c"` in
`signoff/hohen_steer.toml`, the headroom bench gave no value
(`signoff sim signoff/hohen_steer.toml headroom --corner tt`, extracted array).
ngspice stopped at `@m.xarray.xquad0.xrow0.xunit0.xmsrc.msky130_fd_pr__pfet_01v8[vdsat]`
and the cascode's probe, "no such device or model name".

Cause: the extracted netlist is flat. Its nets keep the schematic's names with the
hierarchy joined by underscores (`xquad0_xrow0_xunit0_mid`), and signoff maps
`v(xarray.xquad0.xrow0.xunit0.mid)` onto that net, so the node probes still work.
Its devices are numbered by Magic (`X341` is the source of unit 000 and `X530` its
cascode in this drawing), and the numbers change with any edit of the layout.

Fix: the bench reads its margins on a probe copy of `unit_source` of its own, on
the array's VBP and VBC and steered to OUTP by unit 000's gates. A deck's own
include of `spice/unit_source.spice` is kept beside the extracted array. OUTP then
carries 256 units, which errs on the side of a smaller switch margin. At ff
(`signoff sim` of headroom, extracted array) the source, cascode and switch margins
read 175.8, 453.5 and 67.1 mV, against 176, 453 and 69 mV on the schematic.

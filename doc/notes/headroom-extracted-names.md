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

Status: open. The device probes can be served by a replica `unit_source` instance
of the bench's own, on the same VBP, VBC and switch, whose devices keep their
schematic names, or by running the bench with `--schematic`, which a DC
operating point of one unit permits since the extraction adds only capacitance.

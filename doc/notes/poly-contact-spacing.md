# Gate contact spacing to the unit diffusion

The first drawing of `unit_array` failed Magic's DRC with 648 errors "poly contact
spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)", one at each gate contact of
the 324 units (`signoff run signoff/unit_array.toml --only drc,lvs`, drawn layout).
The gate licon sat 0.23 um from the source and cascode diffusion, which satisfies
the KLayout deck but not Magic's rule, because Magic adds the p+ implant's
enclosure of the diffusion to the licon spacing.

Fix: the diffusion moved 0.02 um to the right (`DIFF_X` 0.72 um), which gives
0.25 um. Both decks then reported no violation and LVS matched 512 devices.

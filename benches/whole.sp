hohen-steer whole circuit at one pattern
* ------------------------------------------------------------------------------
* whole.sp : whole DAC with the decoder in d_cosim
* ------------------------------------------------------------------------------

.include dut.spice
.include supply_stated.spice
.include whole_stimulus.spice

.param psel=0

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Switch gates of every slice, for the position check
foreach q 0 1 2 3
  foreach r 0 1 2 3 4 5 6 7
    foreach c 0 1 2 3 4 5 6 7
      save xdut.xsteer{$q}.xr{$r}.gp{$c} xdut.xsteer{$q}.xr{$r}.gn{$c}
    end
  end
end
save outp outn ruler_p clk avss dvss avdd vddd xdut.vbp xdut.vbc xdut.vlow0

run
wrdata whole.txt v(outp) v(outn) v(clk) v(avss) v(dvss) v(avdd) v(vddd) v(ruler_p) v(xdut.vbp) v(xdut.vbc) v(xdut.vlow0)
wrdata gates.txt all

* batch mode would run the analysis again after this block
quit
.endc

.end

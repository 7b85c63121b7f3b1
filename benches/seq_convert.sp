Almsar sequencer current in conversion, kit-cell netlist

* =============================================================================
* seq_convert.sp    Synthesised sequencer current over one frame
* =============================================================================

.param period = 62.5n

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
Vvddd   vddd     0  {vdd}
Vclk    clk_src  0  pulse(0 {vdd} 20n 100p 100p {period/2 - 100p} {period})
Rclk    clk_src  clk  50
Vlow    low      0  0
Rpd     low      pd  1k
Rofs    low      ofs_en  1k
Vrst    rst_src  0  pwl(0 0 50n 0 50.1n {vdd})
Rrst    rst_src  rst_n  1k

* CMP changes 5 ns after every second rising edge of CLK and holds, as the
* latch output does, so alternate decisions are high.
Vcmp    cmp_src  0  pulse(0 {vdd} 25n 100p 100p {period - 100p} {2*period})
Rcmp    cmp_src  cmp  1k

* -----------------------------------------------------------------------------
* Sequencer and loads
* -----------------------------------------------------------------------------
Xdut vddd 0 clk rst_n pd ofs_en cmp en pre amp_en track top clkc
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30
+ up31 up32 up33 up34 up35 ofs
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs
+ almsar_seq

Cen      en      0  5f
Cpre     pre     0  5f
Camp_en  amp_en  0  5f
Ctrack   track   0  5f
Ctop     top     0  5f
Cclkc    clkc    0  5f
Cup0     up0     0  5f
Cup1     up1     0  5f
Cup2     up2     0  5f
Cup3     up3     0  5f
Cup4     up4     0  5f
Cup5     up5     0  5f
Cup6     up6     0  5f
Cup7     up7     0  5f
Cup8     up8     0  5f
Cup9     up9     0  5f
Cup10    up10    0  5f
Cup11    up11    0  5f
Cup12    up12    0  5f
Cup13    up13    0  5f
Cup14    up14    0  5f
Cup15    up15    0  5f
Cup16    up16    0  5f
Cup17    up17    0  5f
Cup18    up18    0  5f
Cup19    up19    0  5f
Cup20    up20    0  5f
Cup21    up21    0  5f
Cup22    up22    0  5f
Cup23    up23    0  5f
Cup24    up24    0  5f
Cup25    up25    0  5f
Cup26    up26    0  5f
Cup27    up27    0  5f
Cup28    up28    0  5f
Cup29    up29    0  5f
Cup30    up30    0  5f
Cup31    up31    0  5f
Cup32    up32    0  5f
Cup33    up33    0  5f
Cup34    up34    0  5f
Cup35    up35    0  5f
Cofs     ofs     0  5f
Cdout0   dout0   0  5f
Cdout1   dout1   0  5f
Cdout2   dout2   0  5f
Cdout3   dout3   0  5f
Cdout4   dout4   0  5f
Cdout5   dout5   0  5f
Cdout6   dout6   0  5f
Cdout7   dout7   0  5f
Cdout8   dout8   0  5f
Cdout9   dout9   0  5f
Cdvalid  dvalid  0  5f
Cdofs    dofs    0  5f

* -----------------------------------------------------------------------------
* Measures
* -----------------------------------------------------------------------------
.options method=gear reltol=1e-4

* The operating point of the cell netlist fails at ss_cold (gmin and source
* stepping end in NaN), so the run starts from zero node voltages and RST_N
* clears every flip-flop. RST_N rises at 50 ns, the synchroniser lets go at
* 145 ns and the first frame runs from 645 ns to 1645 ns.
.tran 1n 1.65u uic

.control
set num_threads=1
save i(vvddd)
run
meas tran vddd_current avg i(vvddd) from=645n to=1645n
let convert_ua = -vddd_current * 1e6
echo "convert_ua = $&convert_ua"
rusage time
.endc

.end

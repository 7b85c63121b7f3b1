* ============================================================================
* macro_fixture.spice   supplies, clock, loads and solver settings of the macro testbenches
* ============================================================================
* Rising CLK edges at 20 ns + n 62.5 ns. PD falls at pd_fall, which a deck
* sets. The switched rail is ready 36 to 55 ns after PD falls, and the hold of
* the sequencer ends just after the next rising CLK edge, so its release
* synchroniser lets go two rising edges later. With pd_fall = 195 ns the hold
* ends at 270 ns at every corner, the synchroniser lets go at 395 ns and the
* first frame starts at 895 ns, so frame k samples at 1.05125 us + k us and
* its DVALID rises at 1.770 us + k us. A deck also adds OFS_EN (node ofs_en)
* and the input source behind 1 kOhm and the 10 pF pin (node vin).

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDDA   vdda  0 {vdd}
VDDD   vddd  0 {vdd}
VREFH  vrefh_src 0 {vrefh}
RREFH  vrefh_src vrefh 1
VREFL  vrefl 0 0

* ----------------------------------------------------------------------------
* Clock and control
* ----------------------------------------------------------------------------
VCLK   clk   0 PULSE(0 {vdd} 20n 100p 100p 31.15n 62.5n)
VRST   rst_n 0 PWL(0 0 50n 0 50.1n {vdd})
VPD    pd    0 PWL(0 {vdd} {pd_fall} {vdd} {pd_fall + 1e-10} 0)

* ----------------------------------------------------------------------------
* Macro and output loads
* ----------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vrefh vrefl vin clk rst_n pd ofs_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid dofs almsar
CL0 dout0 0 5f
CL1 dout1 0 5f
CL2 dout2 0 5f
CL3 dout3 0 5f
CL4 dout4 0 5f
CL5 dout5 0 5f
CL6 dout6 0 5f
CL7 dout7 0 5f
CL8 dout8 0 5f
CL9 dout9 0 5f
CLV dvalid 0 5f
CLO dofs 0 5f

* Top plates and bridge nodes float in power-down and leak to VSSA, and the
* switched sequencer rail has leaked to VSSD
.ic v(xdut.xcore.topm)=0 v(xdut.xcore.topr)=0 v(xdut.xcore.brgm)=0 v(xdut.xcore.brgr)=0
.ic v(xdut.vdds)=0

* ----------------------------------------------------------------------------
* Solver settings of the macro testbenches
* ----------------------------------------------------------------------------
* KLU, a 5 ns step ceiling (each deck's .tran) and xtrtol = 3 leave every code
* as it was. xtrtol sets the truncation-error tolerance, which ngspice lowers
* from 7 to 1 when a circuit holds 'A' devices; 7 moved codes. reltol stays at
* 1e-4, because 1e-3 moved a code of the offset testbench (see the note on the
* CI time-out). Trapezoidal integration takes 30 to 45 % fewer CPU-seconds
* than gear with every code of convert, offset and wake unchanged.
.option method=trap reltol=1e-4 klu xtrtol=3

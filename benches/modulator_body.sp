* whole modulator from power-down release, shared by the wakeup and typical benches
.include ../spice/gotfir.spice
.include ../spice/sequencer_cosim.spice
* klu: the extracted array's coupling capacitors fill the default solver's matrix three times over
.options method=gear reltol=1e-3 klu
.param period=100n edge=0.2n release=205n
.param vin_p={vcm + vin_fs * vref / 2} vin_n={vcm - vin_fs * vref / 2}
.csparam vin_fs={vin_fs}

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 50

* input from a 50 ohm source, with 1 pF of pad and wiring at each pin
vinp inp_s 0 {vin_p}
rinp inp_s inp 50
cinp inp 0 1p
vinn inn_s 0 {vin_n}
rinn inn_s inn 50
cinn inn 0 1p

* clock and power-down pins, driven through 100 ohm with 200 ps edges
* a pulse source finds its place in the period with floor(), so a time point one ulp short of
* a rising edge falls in the previous period and sets no breakpoint at the end of the rise; the
* next step then spans the whole edge. The clock is therefore a list of its corners, held high
* at a few corners after each rise to keep the step short through the quantizer's decision.
.include clock.sp
rclk clk_s clk 100
vpd pd_s 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
rpd pd_s pd 100

xdut inp inn clk pd dout valid vref vcm vdd 0 gotfir

* each output loaded by a standard-cell input
xload_dout dout_load dout vdd 0 sg13g2_buf_1
xload_valid valid_load valid vdd 0 sg13g2_buf_1

* release, then 5 us of the wake-up limit, 256 cycles and a margin
.tran 0.5n 31.2u 0 10n

.save v(clk) v(pd) v(dout) v(valid) v(xdut.outp) v(xdut.outn) i(vdd) i(vref)
.control
* the bridges and d_cosim would otherwise make ngspice cut trtol to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk) v(pd) v(dout) v(valid) v(xdut.outp) v(xdut.outn) i(vdd) i(vref)
print vin_fs
.endc

* SUPPLIES
* The core supply carries the ripple that the bench sets, zero elsewhere.
vvdd vdd 0 dc {vdd} sin({vdd} {ripple} 1meg)
vvddh vddh 0 {vddh}

* REFERENCE CURRENT
* A quiet supply feeds 16 uA through a source whose output resistance is the 100 MOhm shunt.
* The generator outside the IP is gated by the DAC's STBY, so it stops while STBY_Q is high.
vquiet quiet 0 {vdd}
biref quiet iref i = {16u} * max(0, min(1, 1 - v(stby_q)/{vdd}))
rshunt quiet iref 100meg

* ELECTRODE
* The electrode returns to VDDH, or with vcm_return to VCM = (VDDH + 0.2 V)/2 through a source
* in series, and its series node starts at that level, because with the 100 nF open at DC the
* operating point would otherwise put IOUT near 0 V.
* The sense source sits in the electrode branch, so the benches see the current that reaches
* the tissue, after the pad capacitance has been charged.
.param vcm_return=0
.param electrode_offset={vcm_return ? (0.2 - vddh)/2 : 0}
cpad iout 0 5p
vsense tissue iout 0
relectrode tissue electrode 1k
celectrode electrode electrode_return 100n
vreturn electrode_return vddh {electrode_offset}
.ic v(electrode)={vddh+electrode_offset}

* CLOCK AND RESET
* Rising clock edges fall at 250 ns plus whole periods. Reset is released at 600 ns,
* so the synchroniser frees the register by the edge at 1.25 us.
vclk clk_source 0 pulse(0 {vdd} 250n 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 1k
cclk clk 0 5f
vrst rst_source 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 5f

* POLARITY
* POL starts at pol, rises at pol_on and falls at pol_off. The defaults hold it for the whole
* run. The logic registers it and drives the DAC's POL.
.param pol=0
.param pol_on=1
.param pol_off=2
vpol pol_source 0 pwl(0 {vdd*pol} {pol_on} {vdd*pol} {pol_on+1n} {vdd} {pol_off} {vdd} {pol_off+1n} 0)
rpol pol_source pol 1k

* STANDBY
* STBY starts at stby, rises at stby_on and stby_on2 and falls at stby_off and stby_off2. The
* defaults hold it for the whole run. The logic registers it as stby_q, the DAC's STBY.
.param stby=0
.param stby_on=1
.param stby_off=2
.param stby_on2=3
.param stby_off2=4
vstby stby_source 0 pwl(0 {vdd*stby} {stby_on} {vdd*stby} {stby_on+1n} {vdd} {stby_off} {vdd} {stby_off+1n} 0
+ {stby_on2} 0 {stby_on2+1n} {vdd} {stby_off2} {vdd} {stby_off2+1n} 0)
rstby stby_source stby 1k

* LOGIC
xlogic rst_n clk pol stby code7 code6 code5 code4 code3 code2 code1 code0
+ pol_q stby_q d18 d17 d16 d15 d14 d13 d12 d11 d10
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 sink_logic_io

* DEVICE UNDER TEST
xdut iout vddh vdd 0 iref
+ d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pol_q stby_q dac_core

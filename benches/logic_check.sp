sink_logic_io smoke test with Icarus co-simulation

.param vdd=1.2
.param tclk=500n
.option noinit

.include $ROOT/benches/include/logic_io.spice

* SUPPLY
vvdd vdd 0 {vdd}

* DEVICE UNDER TEST
xlogic rst_n clk pol stby code7 code6 code5 code4 code3 code2 code1 code0
+ pol_q stby_q d18 d17 d16 d15 d14 d13 d12 d11 d10 d9
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 sink_logic_io

* CLOCK AND RESET
* Reset is released between clock edges 2 and 3, so the register loads on edge 5.
* It is asserted again in the middle of the last period to show the asynchronous clear.
vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 1k
cclk clk 0 3f
vrst_n rst_n_source 0 pulse(0 {vdd} {2.2*tclk} 1n 1n {9.5*tclk} {20*tclk})
rrst_n rst_n_source rst_n 1k
crst_n rst_n 0 3f

* POLARITY
* Sink polarity throughout, with POL_Q left open.
vpol pol_source 0 0
rpol pol_source pol 1k

* STANDBY
* STBY low throughout. STBY_Q is read back.
vstby stby_source 0 0
rstby stby_source stby 1k
cload_stby_q stby_q 0 5f

* CODE SEQUENCE
* One code per clock period, changing on the falling clock edge:
* 16 251 123 127 in reset, then 255 15 0 128 16 24 153 59.
vcode7 code7_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {1*tclk-1n} {3*tclk})
rcode7 code7_source code7 1k
ccode7 code7 0 3f
vcode6 code6_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {4*tclk-1n} {11*tclk})
rcode6 code6_source code6 1k
ccode6 code6 0 3f
vcode5 code5_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {4*tclk-1n} {10*tclk})
rcode5 code5_source code5 1k
ccode5 code5 0 3f
vcode4 code4_source 0 pulse(0 {vdd} {0*tclk} 1n 1n {5*tclk-1n} {8*tclk})
rcode4 code4_source code4 1k
ccode4 code4 0 3f
vcode3 code3_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {5*tclk-1n} {8*tclk})
rcode3 code3_source code3 1k
ccode3 code3 0 3f
vcode2 code2_source 0 pulse(0 {vdd} {3*tclk} 1n 1n {3*tclk-1n} {9*tclk})
rcode2 code2_source code2 1k
ccode2 code2 0 3f
vcode1 code1_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {5*tclk-1n} {10*tclk})
rcode1 code1_source code1 1k
ccode1 code1 0 3f
vcode0 code0_source 0 pulse(0 {vdd} {1*tclk} 1n 1n {5*tclk-1n} {9*tclk})
rcode0 code0_source code0 1k
ccode0 code0 0 3f

* OUTPUT LOADS
cload_d18 d18 0 5f
cload_d17 d17 0 5f
cload_d16 d16 0 5f
cload_d15 d15 0 5f
cload_d14 d14 0 5f
cload_d13 d13 0 5f
cload_d12 d12 0 5f
cload_d11 d11 0 5f
cload_d10 d10 0 5f
cload_d9 d9 0 5f
cload_d8 d8 0 5f
cload_d7 d7 0 5f
cload_d6 d6 0 5f
cload_d5 d5 0 5f
cload_d4 d4 0 5f
cload_d3 d3 0 5f
cload_d2 d2 0 5f
cload_d1 d1 0 5f
cload_d0 d0 0 5f

.control
save v(vdd) v(clk) v(stby_q) v(d18) v(d17) v(d16) v(d15) v(d14) v(d13) v(d12) v(d11)
+ v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 1n 6u

* CLOCK TO OUTPUT
* The input bridge sees the clock only at the next time step after the crossing,
* so this figure is the co-simulation latency and not a cell delay.
let mid_v = v(vdd)[0] / 2
meas tran clk_to_out_s trig v(clk) val=$&mid_v rise=5 targ v(d18) val=$&mid_v rise=1
let clk_to_out_ns = clk_to_out_s * 1e9
echo "clk_to_out_ns = $&clk_to_out_ns"

* DECODED OUTPUTS
linearize vdd stby_q d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
let tclk = 500e-9
let tstep = 1e-9
let half = v(vdd) / 2
let therm_count = 0 * half
let therm_gaps = 0 * half
let below = v(vdd) gt 0
foreach node d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
  let bit = v($node) gt half
  let therm_count = therm_count + bit
  let therm_gaps = therm_gaps + (bit gt below)
  let below = bit
end
let bin_value = 8 * (v(d3) gt half) + 4 * (v(d2) gt half) + 2 * (v(d1) gt half) + (v(d0) gt half)
let high_count = 0 * half
let mid_level = 0 * half
foreach node d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  let high_count = high_count + (v($node) gt half)
  let mid_level = mid_level + (abs(v($node) - half) lt 0.4 * v(vdd))
end

* RESET PHASE
* Codes 16 to 127 reach the first four clock edges, and every output must stay low.
let last = floor(4.45 * tclk / tstep)
let reset_window = high_count[0, last]
let reset_high_max = vecmax(reset_window)
let reset_mid_max = vecmax(mid_level[0, last])
echo "reset_high_max = $&reset_high_max"
echo "reset_mid_max = $&reset_mid_max"

* CODE STEPS
compose step_codes values 255 15 0 128 16 24 153 59
let logic_errors = (reset_high_max ne 0) + (reset_mid_max ne 0)
let step = 0
while step < 8
  let code = step_codes[step]
  let index = floor((step + 4.9) * tclk / tstep)
  if step = 7
    let index = floor(11.6 * tclk / tstep)
  end
  let expected_therm = floor(code / 16)
  let expected_bin = code - 16 * expected_therm
  let therm_now = therm_count[index]
  let bin_now = bin_value[index]
  let gaps_now = therm_gaps[index]
  let mid_now = mid_level[index]
  echo "therm_count_$&code = $&therm_now"
  echo "bin_value_$&code = $&bin_now"
  let logic_errors = logic_errors + (therm_now ne expected_therm) + (bin_now ne expected_bin)
  let logic_errors = logic_errors + (gaps_now ne 0) + (mid_now ne 0)
  let step = step + 1
end

* OUTPUT LEVELS AT CODE 255
let index = floor(4.9 * tclk / tstep)
let high_min_v = v(d18)[index]
foreach node d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  let value = v($node)[index]
  if value < high_min_v
    let high_min_v = value
  end
end
echo "high_min_v = $&high_min_v"

* ASYNCHRONOUS CLEAR
let index = floor(11.95 * tclk / tstep)
let clear_high_count = high_count[index]
echo "clear_high_count = $&clear_high_count"
let logic_errors = logic_errors + (clear_high_count ne 0)

* STANDBY OUTPUT
* STBY_Q is high through reset, falls at the first loading edge with STBY low, and rises
* again with the asynchronous clear.
let stby_q_high = v(stby_q) gt half
let reset_stby_q_min = vecmin(stby_q_high[floor(0.5 * tclk / tstep), last])
let run_stby_q_max = vecmax(stby_q_high[floor(4.9 * tclk / tstep), floor(11.6 * tclk / tstep)])
let clear_stby_q = stby_q_high[index]
echo "reset_stby_q_min = $&reset_stby_q_min"
echo "run_stby_q_max = $&run_stby_q_max"
echo "clear_stby_q = $&clear_stby_q"
let logic_errors = logic_errors + (reset_stby_q_min ne 1) + (run_stby_q_max ne 0) + (clear_stby_q ne 1)

echo "logic_errors = $&logic_errors"
.endc

.end

sustain-sink agreement run, each cell alone and all 256 codes in one mismatch sample
* ELECTRODE SIDE
* IOUT is held at VDDH, as in the model's protection run.
vout out 0 {vddh}
vsense out iout 0

* SWEEP CONTROLS
* Two DC sweeps in one run keep one mismatch draw, and each point starts from the last
* one's solution. SEL = j + 1 turns cell j on alone, with CODE at 0. SEL = 0 leaves the
* cells to CODE.
vsel sel 0 0
vcode code 0 0

* DECODED CONTROL LEVELS
* Binary cells D0 to D3 follow the code's bits, and unary cell D(4 + k) is on above code 16 k + 15.
bd0 dsrc0 0 v = v(vdd)*(abs(v(sel) - 1) < 0.5 ? 1 : floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bd1 dsrc1 0 v = v(vdd)*(abs(v(sel) - 2) < 0.5 ? 1 : floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bd2 dsrc2 0 v = v(vdd)*(abs(v(sel) - 3) < 0.5 ? 1 : floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bd3 dsrc3 0 v = v(vdd)*(abs(v(sel) - 4) < 0.5 ? 1 : floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bd4 dsrc4 0 v = v(vdd)*(abs(v(sel) - 5) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 0 ? 1 : 0))
bd5 dsrc5 0 v = v(vdd)*(abs(v(sel) - 6) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 1 ? 1 : 0))
bd6 dsrc6 0 v = v(vdd)*(abs(v(sel) - 7) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 2 ? 1 : 0))
bd7 dsrc7 0 v = v(vdd)*(abs(v(sel) - 8) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 3 ? 1 : 0))
bd8 dsrc8 0 v = v(vdd)*(abs(v(sel) - 9) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 4 ? 1 : 0))
bd9 dsrc9 0 v = v(vdd)*(abs(v(sel) - 10) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 5 ? 1 : 0))
bd10 dsrc10 0 v = v(vdd)*(abs(v(sel) - 11) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 6 ? 1 : 0))
bd11 dsrc11 0 v = v(vdd)*(abs(v(sel) - 12) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 7 ? 1 : 0))
bd12 dsrc12 0 v = v(vdd)*(abs(v(sel) - 13) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 8 ? 1 : 0))
bd13 dsrc13 0 v = v(vdd)*(abs(v(sel) - 14) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 9 ? 1 : 0))
bd14 dsrc14 0 v = v(vdd)*(abs(v(sel) - 15) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 10 ? 1 : 0))
bd15 dsrc15 0 v = v(vdd)*(abs(v(sel) - 16) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 11 ? 1 : 0))
bd16 dsrc16 0 v = v(vdd)*(abs(v(sel) - 17) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 12 ? 1 : 0))
bd17 dsrc17 0 v = v(vdd)*(abs(v(sel) - 18) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 13 ? 1 : 0))
bd18 dsrc18 0 v = v(vdd)*(abs(v(sel) - 19) < 0.5 ? 1 : (floor((v(code) + 0.5)/16) > 14 ? 1 : 0))

.save i(vsense) v(xdut.core_out)

* Each new code needs gmin stepping from the last point's solution, so the plain Newton
* attempt first is skipped. It never converged on a switched cell and cost a fifth of the run.
.option noopiter

.control
set wr_singlescale
set wr_vecnames

* CELLS ALONE
* Point 0 has every cell off, point j + 1 cell j alone.
dc vsel 0 19 1
let alone_ua = i(vsense)*1e6
let alone_core_v = v(xdut.core_out)
wrdata agreement_cells.dat alone_ua alone_core_v

* CODE SWEEP
dc vcode 0 255 1
let iout_ua = i(vsense)*1e6
let core_v = v(xdut.core_out)
wrdata agreement_codes.dat iout_ua core_v
.endc
.end

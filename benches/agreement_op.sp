sustain-sink agreement operating points, each cell alone and all 256 codes by alter and op, kept to check the staircase
* ELECTRODE SIDE
* IOUT is held at VDDH, as in the model's protection run.
vout out 0 {vddh}
vsense out iout 0

.save i(vsense) v(vdd) v(xdut.core_out)

* Every operating point of the whole DAC needs gmin stepping, so the plain Newton attempt
* that ngspice makes first is skipped. It never converged here and cost a sixth of the run.
.option noopiter

.control
set wr_singlescale
set wr_vecnames

* STORAGE
* One run holds the mismatch draw. Row 0 of the cell table has every cell off, row j + 1
* has cell j alone.
let cells = 19
let codes = 256
let row = vector(cells + 1)
let alone_ua = vector(cells + 1)
let alone_core_v = vector(cells + 1)
let code = vector(codes)
let iout_ua = vector(codes)
let core_v = vector(codes)

* LOGIC LEVEL
let vlogic = 0
op
let const.vlogic[0] = v(vdd)
setplot const
destroy all

* CELLS ALONE
let r = 0
while r le cells
  let j = 0
  while j < cells
    set js = "$&j"
    let lv = vlogic*(j eq (r - 1))
    alter vd$js dc = $&lv
    let j = j + 1
  end
  op
  let const.row[r] = r
  let const.alone_ua[r] = i(vsense)*1e6
  let const.alone_core_v[r] = v(xdut.core_out)
  setplot const
  destroy all
  let r = r + 1
end

* CODE SWEEP
* Binary cell j follows bit j of the code, and unary cell j = 4 + k is on above code 16 k + 15.
let c = 0
while c < codes
  let j = 0
  while j < cells
    set js = "$&j"
    let on = (j lt 4)*(floor(c/(2^j)) - 2*floor(c/(2^(j+1)))) + (j ge 4)*(floor(c/16) gt (j-4))
    let lv = vlogic*on
    alter vd$js dc = $&lv
    let j = j + 1
  end
  op
  let const.code[c] = c
  let const.iout_ua[c] = i(vsense)*1e6
  let const.core_v[c] = v(xdut.core_out)
  setplot const
  destroy all
  let c = c + 1
end

setplot const
setscale row
wrdata agreement_cells.dat alone_ua alone_core_v
setscale code
wrdata agreement_codes.dat iout_ua core_v
.endc
.end

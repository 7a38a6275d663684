sustain-sink agreement staircase, every cell off, each cell alone and all 256 codes in one transient of one mismatch sample
* ELECTRODE SIDE
* IOUT is held at VDDH, as in the model's protection run.
vout out 0 {vddh}
vsense out iout 0

* STAIRCASE
* The control sources come from model/staircase.py. Step k starts at k hold, and each
* control that changes there takes one edge through the rig's 1 kOhm.
.param steps=276
.csparam steps={steps}

* Each step is sampled at its last time point. VDDF recovers from the drivers' switching charge
* through 40 kOhm and 60 pF, about 3 us at slow, and IOUT follows it. In one-off runs of this
* deck at slow with 20 us holds, the current 10 us into a step was within 0.11 nA of its value
* at 20 us. With 3 us holds at tt, the end point sat closer to the op loop than averages over
* the last 0.1 to 0.5 us of the step.
.param hold=10u
.csparam hold={hold}

* With 1 ns edges the step had grown to 0.2 ns when a code turned four binary cells off and
* a unary cell on, and the next step failed. The retries never converged again (ngdebug showed
* NaN node voltages), and the run stopped with "Timestep too small" at the dump clamp diode.
* A 0.2 ns edge starts each step at 20 ps, and none of our runs with it has stopped.
.param edge=0.2n

.save i(vsense) v(xdut.core_out)

* The operating point at the start needs gmin stepping, so the plain Newton attempt is skipped.
.option noopiter

* Only the settled end of each step is used, so the truncation error may be loose. In one-off
* runs with 3 us holds, trtol=100 cut the accepted time points from 53 to 31 per step against
* the default of 7 and moved no sample by more than 5 pA. Steps of up to 2 us then cross the
* settled part of each hold in three or four points.
.option trtol=100
.tran {hold} {steps*hold} 0 2u

.control
set wr_singlescale
set wr_vecnames

run

* END OF THE RUN
* After "Timestep too small" ngspice carries on here with the transient cut short, so the
* planned stop and the last time point go to the log for the script to compare.
let stop_s = steps*hold
let end_s = time[length(time) - 1]
echo "staircase_stop_s = $&stop_s"
echo "staircase_end_s = $&end_s"

* SAMPLES
* Every step ends on a breakpoint, a multiple of the tran step, so linearize puts a point on
* each end that is the solver's own. A meas would round the current to seven digits. Only
* steps that end inside the run are sampled, so a short run gives a short table.
let complete = floor(end_s/hold*(1 + 1e-9))
let rows = complete*(complete lt steps) + steps*(complete ge steps)
set rows = "$&rows"
linearize i(vsense) v(xdut.core_out)
let step = vector($rows)
let sample_s = time[1,$rows]
let iout_ua = i(vsense)[1,$rows]*1e6
let core_v = v(xdut.core_out)[1,$rows]

setscale step
wrdata agreement_steps.dat sample_s iout_ua core_v
.endc
.end

* capsense_path chopped bench: transient gain of the whole path by synchronous demodulation
*
* Four arms of cs carry the bridge. INP sees cs + dcap from drive P and
* cs - dcap from drive N, and INN the reverse, so the imbalance dcap gives an
* open-circuit bridge voltage of 2 vm dcap / cs. The drives are antiphase
* squares of amplitude vm at the chopping frequency. The same bridge with ac
* sources on the drives gives the .ac gain at 1 MHz for 1 V of bridge.
*
* The transient starts from its own op, which the study seeds with nodesets
* from a temperature sweep, and is not run with uic. OUTP less OUTN is
* resampled on the maximum step, then demodulated over whole periods after
* skipping the first ones. The study replaces the include, the corner lines
* and the run settings.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
.include ../../build/netlists/capsense_path.spice

* bridge and drive
.param cs=200f dcap=0.2f vm=0.5 period=1u edge=5n
.csparam bridge={2 * vm * dcap / cs}
.csparam vm={vm}
.csparam period={period}
.csparam edge={edge}

* run settings: maximum step, whole periods skipped and averaged
.param step=2n skipped=40 averaged=20
.csparam step={step}
.csparam skipped={skipped}
.csparam averaged={averaged}

* device under test, tuning pair off
XDUT  vdd 0 inp inn calp caln vtune ibias outp outn capsense_path
VDD   vdd 0 {vdd}
VIB   vib 0 {vdd}
IIB   vib ibias 10u
VDP   drvp 0 dc {-vm} ac {vm} pulse({-vm} {vm} 0 {edge} {edge} {period / 2 - edge} {period})
VDN   drvn 0 dc {vm} ac {vm} 180 pulse({vm} {-vm} 0 {edge} {edge} {period / 2 - edge} {period})
CPP   drvp inp {cs + dcap}
CNP   drvn inp {cs - dcap}
CPN   drvp inn {cs - dcap}
CNN   drvn inn {cs + dcap}
BCM   cm 0 v=(v(inp)+v(inn))/2
ECP   calp cm 0 0 0
ECN   caln cm 0 0 0
VTUNE vtune 0 0
CLP   outp 0 0.5p
CLN   outn 0 0.5p

.options gmin=1e-15 reltol=1e-5 itl1=1000

.control
set num_threads=1
set numdgt=10
op

* settled levels in V
let op_inp_v = v(inp)
let op_outp_v = v(outp)
let op_outn_v = v(outn)
let op_s2p_v = v(xdut.s2p)
let op_vt2_v = v(xdut.vt2)
print op_inp_v op_outp_v op_outn_v op_s2p_v op_vt2_v

* small-signal gain at 1 MHz for 1 V of bridge
ac lin 1 1meg 1meg
let ac_gain_db = db(v(outp) - v(outn)) - db(bridge)
print ac_gain_db

* The .ac gain is carried to the transient as a variable, because a vector
* is not seen from the later plots. It keeps about six digits.
set ac_gain = "$&ac_gain_db"

* chopped transient
let stop = (skipped + averaged) * period
save v(outp) v(outn) v(drvp)
tran $&step $&stop 0 $&step
let start_outp_v = v(outp)[0]
let start_outn_v = v(outn)[0]
print start_outp_v start_outn_v

* demodulation
linearize v(outp) v(outn) v(drvp)
let samples = floor(period / step + 0.5)
let first = skipped * samples
let last = first + averaged * samples - 1
let out = v(outp) - v(outn)
let window = out[first,last]
let times = time[first,last]
let phase = 2 * pi * (times - edge / 2) / period
let in_phase = 2 * mean(window * sin(phase))
let quadrature = 2 * mean(window * cos(phase))
let tran_gain_db = db(sqrt(in_phase^2 + quadrature^2) * pi / 4 / bridge)

* The square reference is drive P over vm, the sign of the drive outside its
* edges. It ramps through each edge rather than switching between samples,
* so that the average does not depend on where the samples fall.
let drive = v(drvp) / vm
let square_gain = mean(window * drive[first,last]) / bridge
let square_gap_db = db(abs(square_gain)) - $ac_gain
let gap_db = tran_gain_db - $ac_gain
print tran_gain_db square_gain square_gap_db gap_db
.endc

.end

LNA S-parameters, K and S11 over the band at one trim code and gain setting
.param code=8
.param low_gain=0
* The flag is not named low_gain, because after a sweep that name reads the pin's own node.
.csparam reduced={low_gain}
.csparam supply={vdd}
.include circuits/coil.sp
.include circuits/lna_match.sp
.include circuits/lna_core.sp
.include circuits/lna.sp
.include benches/fixture.inc

* PORTS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1

* FULL GAIN FIRST
* In reduced gain the same session reads full gain first, so the step is read on one part at
* one code, and the figures below are the reduced setting's.
if reduced
  alter vlow_gain dc=0
  sp dec 100 0.1G 10G
  let s21_full = db(s_2_1)
  let Rbase = 50
  wrs2p sparam_full.s2p
  alter vlow_gain dc=$&supply
end
sp dec 100 0.1G 10G

* TOUCHSTONE RECORD
* wrs2p reads the reference impedance from a vector named Rbase and writes nothing without it
let Rbase = 50
wrs2p sparam.s2p

let s11db = db(s_1_1)
let s21db = db(s_2_1)
let s22db = db(s_2_2)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let delta_mag = mag(delta)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))

meas sp s11_max_db max s11db from=0.8G to=2.4G
meas sp s21_db find s21db at=1.6G
meas sp s22_max_db max s22db from=0.8G to=2.4G
meas sp k_min min k from=0.1G to=10G
meas sp delta_max max delta_mag from=0.1G to=10G
meas sp mu_min min mu from=0.1G to=10G

* STEP
* Both sweeps share one frequency grid, so the step is taken point by point.
if reduced
  let step = sp1.s21_full - s21db
  meas sp step_min_db min step from=0.8G to=2.4G
  meas sp step_max_db max step from=0.8G to=2.4G
  meas sp step_db find step at=1.6G
end
quit
.endc
.end

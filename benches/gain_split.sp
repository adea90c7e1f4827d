gain_split: conversion of the core to its open-circuit IF, and the drain node's pumped 1/G0 against its shunts

* supplies, 0 dBm LO and -30 dBm RF from 50 ohm
vdd vdd 0 {vdd}
vlo lo_src 0 sin(0 0.632 1.2g)
rlo lo_src lo 50
vrf rf_src 0 sin(0 0.02 2.425g)
rrf rf_src rf 50

xlosplit lo lo_p lo_n vdd 0 lo_splitter
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* 25 MHz test current into the drain node, off for the conversion run
itest 0 xmixer.d dc 0 sin(0 0 25meg)

* gate bias from the calibrator's own DAC and replica
iref_cal iref 0 dc 10u
xbias iref c0 c1 c2 c3 c4 c5 vbias rep tgt vdd 0 gate_bias
vc0 c0_s 0 dc 0
rc0 c0_s c0 50
vc1 c1_s 0 dc 0
rc1 c1_s c1 50
vc2 c2_s 0 dc 0
rc2 c2_s c2 50
vc3 c3_s 0 dc 0
rc3 c3_s c3 50
vc4 c4_s 0 dc 0
rc4 c4_s c4 50
vc5 c5_s 0 dc 0
rc5 c5_s c5 50

.control
set noaskquit
let high = @vdd[dc]

* calibrated code by the search's own rule
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $&high
  op
  if v(rep) <= v(tgt)
    alter vc$bit dc = 0
  end
end
destroy all

* conversion to the open-circuit if_port and to the drain node
save v(rf) v(if_port) v(xmixer.d)
tran 4p 240n 200n
linearize v(rf) v(if_port) v(xmixer.d)
let last = length(time) - 2
let phase = 2*pi*(time[0,last] - time[0])/40n
let rfv = v(rf)[0,last]
let portv = v(if_port)[0,last]
let drainv = v(xmixer.d)[0,last]
let rf_97 = 2*sqrt(mean(rfv*cos(97*phase))^2 + mean(rfv*sin(97*phase))^2)
let port_1 = 2*sqrt(mean(portv*cos(phase))^2 + mean(portv*sin(phase))^2)
let drain_1 = 2*sqrt(mean(drainv*cos(phase))^2 + mean(drainv*sin(phase))^2)
let cg_oc_db = 20*log10(port_1/rf_97)
let cg_drain_db = 20*log10(drain_1/rf_97)
echo "cg_oc_db = $&cg_oc_db"
echo "cg_drain_db = $&cg_drain_db"
destroy all

* Drain impedance with the LO running and the RF source idle, 10 uA at 25 MHz. The test
* current is a sine, whose phasor is -j times its amplitude.
alter @vrf[sin] = [ 0 0 2.425g ]
alter @itest[sin] = [ 0 10u 25meg ]
save v(xmixer.d)
tran 4p 240n 200n
linearize v(xmixer.d)
let last = length(time) - 2
let phase = 2*pi*(time[0,last] - time[0])/40n
let drainv = v(xmixer.d)[0,last]
let v_on = (mean(drainv*cos(phase)) - j(mean(drainv*sin(phase))))*2
let z_on = j(v_on)/10u
let z_re = real(z_on)
let z_im = imag(z_on)
set z_on_re = "$&z_re"
set z_on_im = "$&z_im"
destroy all

* the same with the LO idle at code 0 (vbias near 0.45 V): the shunts alone
alter @vlo[sin] = [ 0 0 1.2g ]
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = 0
end
save v(xmixer.d)
tran 4p 240n 200n
linearize v(xmixer.d)
let last = length(time) - 2
let phase = 2*pi*(time[0,last] - time[0])/40n
let drainv = v(xmixer.d)[0,last]
let v_off = (mean(drainv*cos(phase)) - j(mean(drainv*sin(phase))))*2
let z_off = j(v_off)/10u

* pumped 1/G0 and what the shunts take from it
let z_on = $z_on_re + j($z_on_im)
let y_switch = 1/z_on - 1/z_off
let rg0_ohm = 1/real(y_switch)
let shunt_db = 20*log10(mag(z_on)/rg0_ohm)
let zd_ohm = mag(z_on)
echo "zd_ohm = $&zd_ohm"
echo "rg0_ohm = $&rg0_ohm"
echo "shunt_db = $&shunt_db"
.endc

.end

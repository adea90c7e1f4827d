gate_shape: LO splitter into the mixer core, gate swing and harmonics, conversion through the real IF path

* supplies, the splitter's apart for its current, and 0 dBm LO from 50 ohm
vdd vdd 0 {vdd}
vsplit vdd_split 0 {vdd}
vlo lo_src 0 sin(0 0.632 1.2g)
rlo lo_src lo 50

* -30 dBm RF from 50 ohm
vrf rf_src 0 sin(0 0.02 2.425g)
rrf rf_src rf 50

xlosplit lo lo_p lo_n vdd_split 0 lo_splitter
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* IF amplifier into its load
xifamp if_port if_out vdd 0 if_amplifier
cload if_out 0 2p
rload if_out 0 5k

* gate bias from the calibrator's own DAC and replica
iref_cal iref 0 dc 10u
xbias iref c0 c1 c2 c3 c4 c5 vbias rep tgt vdd 0 gate_bias

* absolute temperature, for the swing target
btemp temp_k 0 v=temper+273.15

* calibration code bits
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

* calibrated code by the search's own rule, on DC operating points
let code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  alter vc$bit dc = $&high
  op
  if v(rep) <= v(tgt)
    alter vc$bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight/2
end
op
let vbias_cal = v(vbias)
let kelvin = v(temp_k)
set kelvin = "$&kelvin"
echo "code = $&code"
echo "vbias_v = $&vbias_cal"
destroy all

* 200 ns for the swing loop and the IF coupling, then a 40 ns coherent window (97 RF, 48 LO and 1 IF periods)
save v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) v(if_out) i(vsplit)
tran 4p 240n 200n
linearize v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) v(if_out) i(vsplit)
let n = length(time)
let last = n - 2
let t = time[0,last]
let phase = 2*pi*(t - t[0])/40n

* tone amplitudes at bins of the window
let g1 = v(xmixer.g1)[0,last]
let g2 = v(xmixer.g2)[0,last]
let rfv = v(rf)[0,last]
let portv = v(if_port)[0,last]
let outv = v(if_out)[0,last]
let g1_1 = 2*sqrt(mean(g1*cos(48*phase))^2 + mean(g1*sin(48*phase))^2)
let g1_2 = 2*sqrt(mean(g1*cos(96*phase))^2 + mean(g1*sin(96*phase))^2)
let g1_3 = 2*sqrt(mean(g1*cos(144*phase))^2 + mean(g1*sin(144*phase))^2)
let g2_1 = 2*sqrt(mean(g2*cos(48*phase))^2 + mean(g2*sin(48*phase))^2)
let g2_2 = 2*sqrt(mean(g2*cos(96*phase))^2 + mean(g2*sin(96*phase))^2)
let g2_3 = 2*sqrt(mean(g2*cos(144*phase))^2 + mean(g2*sin(144*phase))^2)
let rf_97 = 2*sqrt(mean(rfv*cos(97*phase))^2 + mean(rfv*sin(97*phase))^2)
let port_1 = 2*sqrt(mean(portv*cos(phase))^2 + mean(portv*sin(phase))^2)
let out_1 = 2*sqrt(mean(outv*cos(phase))^2 + mean(outv*sin(phase))^2)

let gate_amp_v = (g1_1 + g2_1)/2
let swing_err_pct = 100*(gate_amp_v/(0.2*$kelvin/300.15) - 1)
let h2_pct = 100*max(g1_2/g1_1, g2_2/g2_1)
let h3_pct = 100*max(g1_3/g1_1, g2_3/g2_1)
let cg_port_db = 20*log10(port_1/rf_97)
let cg_if_db = 20*log10(out_1/rf_97)
let split_ma = -1000*mean(i(vsplit)[0,last])
echo "gate_amp_v = $&gate_amp_v"
echo "swing_err_pct = $&swing_err_pct"
echo "h2_pct = $&h2_pct"
echo "h3_pct = $&h3_pct"
echo "cg_port_db = $&cg_port_db"
echo "cg_if_db = $&cg_if_db"
echo "split_ma = $&split_ma"
.endc

.end

gate_shape: LO splitter into the mixer core, gate harmonics and conversion at the calibration point

* supply and 0 dBm LO from 50 ohm
vdd vdd 0 {vdd}
vlo lo_src 0 sin(0 0.632 1.2g)
rlo lo_src lo 50

* -30 dBm RF from 50 ohm
vrf rf_src 0 sin(0 0.02 2.425g)
rrf rf_src rf 50

* gate bias behind the calibrator's output resistance
vbias bias_src 0 0.7
rbias bias_src vbias 2k

xlosplit lo lo_p lo_n vdd 0 lo_splitter
xmixer rf lo_p lo_n vbias if_port 0 mixer_core

* IF load: 100 ohm through a large cap, the amplifier's input for this bench
cload if_port if_load 1n
rload if_load 0 100

* one replica finger at 15 mV finds this corner's calibrated vbias
vrep_d rep_d 0 15m
vrep_g rep_g 0 0.7
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit

* calibration point from a DC sweep of the replica finger
let gcal = 5e-5
dc vrep_g 0.3 1.3 2m
let grep = -i(vrep_d)/15m
meas dc vcal when grep=$&gcal
if vcal > 0.3 and vcal < 1.3
  alter vbias dc = $&vcal
  set vbias_cal = $&vcal
else
  echo "calibration point not found"
  quit 1
end

* 20 ns settle, then a 40 ns coherent window (97 RF, 48 LO and 1 IF periods)
save v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) i(vdd)
tran 2p 60n 20n
linearize v(xmixer.g1) v(xmixer.g2) v(rf) v(if_port) i(vdd)
let n = length(time)
let last = n - 2
let t = time[0,last]
let phase = 2*pi*(t - t[0])/40n

* tone amplitude at bin k of the window
let g1 = v(xmixer.g1)[0,last]
let g2 = v(xmixer.g2)[0,last]
let rfv = v(rf)[0,last]
let ifv = v(if_port)[0,last]
let g1_1 = 2*sqrt(mean(g1*cos(48*phase))^2 + mean(g1*sin(48*phase))^2)
let g1_3 = 2*sqrt(mean(g1*cos(144*phase))^2 + mean(g1*sin(144*phase))^2)
let g2_1 = 2*sqrt(mean(g2*cos(48*phase))^2 + mean(g2*sin(48*phase))^2)
let g2_3 = 2*sqrt(mean(g2*cos(144*phase))^2 + mean(g2*sin(144*phase))^2)
let rf_97 = 2*sqrt(mean(rfv*cos(97*phase))^2 + mean(rfv*sin(97*phase))^2)
let if_1 = 2*sqrt(mean(ifv*cos(phase))^2 + mean(ifv*sin(phase))^2)

let h3_pct = 100*max(g1_3/g1_1, g2_3/g2_1)
let cg_mix_db = 20*log10(if_1/rf_97)
let idd_ma = -1000*mean(i(vdd)[0,last])
echo "vbias_v = $vbias_cal"
echo "gate_amp_v = $&g1_1"
echo "h3_pct = $&h3_pct"
echo "cg_mix_db = $&cg_mix_db"
echo "idd_ma = $&idd_ma"
.endc

.end

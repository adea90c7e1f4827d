core_leak: mixer core alone, LO fundamental at the rf pin under antiphase gate drive

* The push-pull drivers must stay near 300 ohm or under, or the gates' own in-phase h2 passes 1.5 %,
* so the bench takes that as the splitter's output resistance. 0.52 V behind it gives 0.45 V at each
* gate of the extracted core at tt (0.46 V on the schematic).
.param lo_drive=0.52
.param lo_source=300
.param g_finger=50u $ calibration conductance per finger at 15 mV
.csparam g_finger={g_finger}

* rf from 50 ohm, no tone
rrf rf 0 50

* antiphase LO through the splitter's output resistance
vlop lop_src 0 sin(0 {lo_drive} 1.2g)
vlon lon_src 0 sin(0 {-lo_drive} 1.2g)
rlop lop_src lo_p {lo_source}
rlon lon_src lo_n {lo_source}

* gate bias behind the calibrator's output resistance
vbias bias_src 0 0.7
rbias bias_src vbias 2k

xcore rf lo_p lo_n vbias if_port 0 mixer_core

* IF amplifier input through the coupling capacitor
cc if_port if_in 48p
rin if_in 0 1.3k

* one replica finger at 15 mV finds this corner's calibrated vbias
vrep_d rep_d 0 15m
vrep_g rep_g 0 0.7
xrep rep_d rep_g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set noaskquit

* calibration point from a DC sweep of the replica finger
dc vrep_g 0.3 1.3 2m
let grep = -i(vrep_d)/15m
let gcal = g_finger
meas dc vcal when grep=$&gcal
if vcal > 0.3 and vcal < 1.3
  alter vbias dc = $&vcal
  set vbias_cal = $&vcal
else
  echo "calibration point not found"
  quit 1
end

* 6 ns settle (gate coupling 4.3 ns, whose start-up offset is 14 mV), then 5 ns: six LO periods
save v(rf)
tran 1p 11n 6n 2p
linearize v(rf)
let last = length(time) - 2
let t = time[0,last]
let rfv = v(rf)[0,last]
let phase = 2*pi*1.2g*(t - t[0])
let lo_amp = 2*sqrt(mean(rfv*cos(phase))^2 + mean(rfv*sin(phase))^2)
let lo_rf_dbm = 10*log10(lo_amp^2/(2*50)/1m)
echo "vbias_v = $vbias_cal"
echo "lo_rf_dbm = $&lo_rf_dbm"
.endc

.end

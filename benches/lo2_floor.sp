lo2_floor: mixer core driven by an ideal antiphase sine, RF idle, 2 LO at the rf pin

* A zero-impedance drive on purpose: what the switches' own channel charge leaves at the rf pin,
* with nothing from the splitter added. Sweep the drive with --at amp=...
.param amp=0.48
vdd vdd 0 {vdd}
* antiphase drive about mid-rail
vlop lo_p 0 dc {vdd/2} sin({vdd/2} {amp} 1.2g)
vlon lo_n 0 dc {vdd/2} sin({vdd/2} {-amp} 1.2g)

* RF source idle
rrf rf 0 50

xmixer rf lo_p lo_n vbias if_port 0 mixer_core
* IF amplifier into its load
xifamp if_port if_out vdd 0 if_amplifier
cload if_out 0 2p
rload if_out 0 5k

* gate bias at the search's code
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

* calibrated code by the search's own rule
let high = @vdd[dc]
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
echo "code = $&code"
destroy all

* gate network settles in a few ns (R_b C_lo 4 ns); 40 ns window, 96 periods of 2 LO
save v(rf) v(xmixer.g1) v(xmixer.g2)
tran 5p 141n 99n
linearize v(rf) v(xmixer.g1)
let ph = 2*pi*2.4g*(time - 100n)
let ph1 = 2*pi*1.2g*(time - 100n)
let w = (time ge 100n) * (time lt 140n)
let n = mean(w)
let re2 = mean(w*v(rf)*cos(ph))*2/n
let im2 = mean(w*v(rf)*sin(ph))*2/n
let a2 = sqrt(re2^2+im2^2)
let lo2_dbm = 10*log10(a2^2/100/1e-3)
let reg = mean(w*v(xmixer.g1)*cos(ph1))*2/n
let img = mean(w*v(xmixer.g1)*sin(ph1))*2/n
let gate_v = sqrt(reg^2+img^2)
echo "lo2_dbm = $&lo2_dbm"
echo "gate_v = $&gate_v"
.endc
.end

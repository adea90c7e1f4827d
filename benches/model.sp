model: one switch finger and the calibrator in DC, the replica at every code and the search's code

* one switch finger, as M1 and M2 are drawn
vfg fg 0 dc 0.7 ac 0
vfd fd 0 dc 0.005
xfinger fd fg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.33 as=0.62 pd=2.33 ps=4.62

vdd vdd 0 {vdd}

* calibrator, code bits from 50 ohm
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
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]
let code = 0
let weight = 32

* finger sweeps at small drain voltages, where the switches work
foreach vds 0.005 0.01 0.02 0.05
  alter vfd dc = $vds
  dc vfg 0.2 1.5 0.01
  let id = -i(vfd)
  wrdata model_finger_{$vds} id
end

* finger C_gd at the switches' bias, drain and source at 0 V
alter vfd dc = 0
alter vfg dc = 0.68
alter vfg acmag = 1
ac lin 1 1.2g 1.2g
let cgd = abs(imag(i(vfd)))/(2*pi*1.2e9)
echo "finger_cgd = $&cgd"
alter vfg acmag = 0

* DAC and replica at every code
foreach b5 0 1
  let level = $b5*high
  alter vc5 dc = $&level
  foreach b4 0 1
    let level = $b4*high
    alter vc4 dc = $&level
    foreach b3 0 1
      let level = $b3*high
      alter vc3 dc = $&level
      foreach b2 0 1
        let level = $b2*high
        alter vc2 dc = $&level
        foreach b1 0 1
          let level = $b1*high
          alter vc1 dc = $&level
          foreach b0 0 1
            let level = $b0*high
            alter vc0 dc = $&level
            op
            let index = 32*$b5 + 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
            let vb = v(vbias)
            let vr = v(rep)
            let vt = v(tgt)
            echo "dac $&index $&vb $&vr $&vt"
          end
        end
      end
    end
  end
end

* calibrated code by the search's own rule
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = 0
end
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
.endc

.end

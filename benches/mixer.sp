prasubharmonic mixer bench: calibration from reset with the LO idle, then downconversion
.include spice/prasubharmonic.spice

* The LO and the RF start at ton and the IF window opens tsettle later (set it with --at tsettle=1u).
* The RF then stops, and 2 LO at the rf pin is read tquiet later with the RF idle, because the RF
* puts its own product (RF - IF) in the same bin. mixer_post.py refuses a window whose two halves
* disagree, so tsettle must cover the swing loop.
.param ton=4.6u
.param tsettle=850n
.param twindow=80n
.param tquiet=40n
.param tleak=40n
.param trfoff={ton+tsettle+twindow}
.param tleakstart={trfoff+tquiet}
.param tend={tleakstart+tleak+1n}
.csparam ton={ton}
.csparam wstart={ton+tsettle}
.csparam lstart={tleakstart}
.csparam tend={tend}
.csparam supply={vdd}

* supply ramp and reference
vsup vdd 0 pwl(0 0 10n 0 1.01u {vdd})
iref_src iref 0 pwl(0 0 1.01u 0 1.11u 10u)

* calibration clock and reset, from 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_s clk 50
* released between clock edges
vrst rst_s 0 pwl(0 0 1.52u 0 1.521u {vdd})
rrst rst_s rst_n 50

* LO and RF from 50 ohm, both idle until ton; a second source in antiphase stops the RF at trfoff
vlo lo_s 0 dc 0 sin(0 0.632 1.2g {ton} 0 0)
rlo lo_s lo 50
vrf rf_on 0 dc 0 sin(0 0.02 2.425g {ton} 0 0)
vrf_off rf_s rf_on dc 0 sin(0 0.02 2.425g {trfoff} 0 {180+360*2.425g*(trfoff-ton)})
rrf rf_s rf 50

* IF load
cload if_out 0 2p
rload if_out 0 5k

xdut rf lo if_out clk rst_n iref done vdd 0 prasubharmonic

* Step control only, connected to nothing else. Its corners are breakpoints every 40 ps
* through both windows, so no step there exceeds 40 ps at any corner (a pulse of zero width
* sets none). The calibration before it keeps its long steps.
vgrid grid 0 pwl(0 0 40p 1 80p 0 r=0 td={ton+tsettle-1n})
rgrid grid 0 1k

* Pumped IF source resistance: a bench-side splitter and core on their own supply, the same
* LO and the calibrated vbias (buffered so the DUT is not loaded), with a 25 MHz test source at if_port
* and no RF, so the tone at if_port is the test source alone.
vsup_copy vdd_copy 0 pwl(0 0 10n 0 1.01u {vdd})
rlo_copy lo_s lo_copy 50
xsplit_copy lo_copy lo_p_copy lo_n_copy vdd_copy 0 lo_splitter
xcore_copy rf_copy lo_p_copy lo_n_copy vbias_copy ift 0 mixer_core
rrf_copy rf_copy 0 50
ebias_copy vbias_copy 0 xdut.vbias 0 1
vift ift 0 dc 0 sin(0 1m 25meg {ton} 0 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(if_out) v(rf) i(vsup) v(ift) i(vift) v(xdut.xlosplit.vbp) v(done) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
tran 1n $&tend 0 1n uic

* calibration must be done before the LO starts
let half = supply/2
let t_done = -1
meas tran t_done when v(done)=half rise=1
if t_done > 0
  if t_done < ton
    let code = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      meas tran level find v(xdut.d$bit) at=$&ton
      if level > half
        let code = code + weight
      end
      let weight = weight * 2
    end
    echo "code = $&code"
    echo "$&wstart $&lstart" > mixer_window.txt
    wrdata mixer_wave.txt v(if_out) v(rf) i(vsup) v(ift) i(vift) v(xdut.xlosplit.vbp)
  end
end
.endc
.end

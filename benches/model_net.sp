model_net: the network around the switch pair in AC, and the IF noise with the switches at their mean conductance

vdd vdd 0 {vdd}

* switches off: the RF source and a test current into the drain node
ve e_src 0 dc 0 ac 1
rsrc e_src rf_a 50
xcore_a rf_a 0 0 0 if_a 0 d_a mixer_core_d
iinj 0 d_a dc 0 ac 0
xamp_a if_a out_a vdd 0 if_amplifier
cload_a out_a 0 2p
rload_a out_a 0 5k

* switches held at the gate bias that gives the pumped mean conductance g0
vn n_src 0 dc 0 ac 0
rrf n_src rf_n 50
vbias_n vb_n 0 dc {veq}
xcore_n rf_n 0 0 vb_n if_n 0 d_n mixer_core_d
xamp_n if_n out_n vdd 0 if_amplifier
cload_n out_n 0 2p
rload_n out_n 0 5k

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* from the source EMF
ac dec 20 1meg 20g
let ed_re = real(v(d_a))
let ed_im = imag(v(d_a))
let er_re = real(v(rf_a))
let er_im = imag(v(rf_a))
let eo_re = real(v(out_a))
let eo_im = imag(v(out_a))
wrdata model_net_e ed_re ed_im er_re er_im eo_re eo_im

* from a current into the drain
alter ve acmag = 0
alter iinj acmag = 1
ac dec 20 1meg 20g
let dd_re = real(v(d_a))
let dd_im = imag(v(d_a))
let rd_re = real(v(rf_a))
let rd_im = imag(v(rf_a))
let od_re = real(v(out_a))
let od_im = imag(v(out_a))
wrdata model_net_i dd_re dd_im rd_re rd_im od_re od_im

* output noise at the IF, and the source's own part of it
alter vn acmag = 1
noise v(out_n) vn lin 1 25meg 25meg 1
let total = onoise_spectrum^2
let source = onoise_rrf^2
echo "noise_total = $&total"
echo "noise_source = $&source"
.endc

.end

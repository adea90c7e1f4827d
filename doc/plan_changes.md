# Changes from the plan

The first cut leaves the plan (architecture and its fixes after the design review) in four places. Each was forced by a simulation result, and each must be reviewed before later work builds on it. None of them changes a limit.

## Gate drive: squared LO, RC ladder, then a linear pair

The plan drives each gate with the splitter's squares through one R_sh/C_sh section and expects at most 4 % third harmonic at the gate. One pole attenuates the third harmonic of a square at most three times more than the fundamental, so one section leaves at least 11 % (13.8 % simulated at tt). Ladders and notches of kit R and C driven straight into the gates could not hold 0.25 V of gate swing with 4 % over the RC corners, because the 24 gate fingers load the last section.

We keep the squaring splitter, so the phase split stays digital and matched. Each phase now goes through a high-impedance three-section RC ladder (2 k/50 f, 4 k/25 f, 8 k/10 f, sections near 1.6 GHz), whose shape is set by kit passives and not by driver edges. An NMOS differential pair with a mirrored tail and 2.5 kohm loads re-amplifies the two near-sinusoids onto lo_p and lo_n. mixer_core keeps its own R_sh, C_sh, C_lo and R_b. The third harmonic at the gates is at most 3.3 % at the five corners (gate_shape bench in signoff run, schematic).

What this costs: the gate swing now follows the pair's tail current and gain (0.24 V at ss_cold to 0.43 V at ff_cold), and that is where most of the mixer's conversion spread comes from. Both gates also carry 3 to 6 % second harmonic, in phase, that no row measures.

The pair's tail is now set by the plan's swing loop (gain spread record). For it R_L fell from 2.5 to 1.5 kohm, the ladder's third section went from 8 kohm and 10 fF to 4 kohm and 20 fF, and mixer_core's R_sh from 300 to 100 ohm, since the gates' own capacitance makes in-phase second harmonic against it. C_blk, R_lp, C_sh, C_lo and R_b are unchanged.

## Calibration point and DAC range

The plan puts vbias between 0.2 and 0.8 V. The kit's nfet_01v8 of 2 um by 0.15 um has its threshold near 0.72 V at tt and 0.8 V at ss_cold, so the DAC now spans about 0.45 to 1.07 V (9.7 to 9.9 mV a step at tt). The replica holds 13 fingers to 1/R_t = 1/1.5 kohm, an idle conductance of 0.05 mS a finger, which scratch runs of the gate_shape bench at 0.04, 0.07 and 0.1 mS a finger showed to give the least spread near -10 dB of mixer conversion.

## IF amplifier: resistor-loaded stages instead of inverters

The plan, and the specification's description of the block, call for self-biased inverter stages. At ss_cold (1.62 V, -40 C) Vthn plus |Vthp| nearly equals the supply, and an inverter stage lost 17 times its current and 6 times its gm against tt. The first cut uses three resistor-loaded common-source stages (PMOS, NMOS, PMOS) inside one shunt-feedback loop through R_f. The loop still sets its own bias, since the input node sb sits at the output's DC level through R_f, but the stages are not inverters. The first stage is a PMOS because its 1/f noise at 25 MHz is 3 % of its channel noise at tt, where a 1 um NMOS has 25 %.

## Source resistance and gain

The pumped switch resistance 1/g0 came out near 80 ohm, so R_lp is 1.2 kohm instead of about 600 ohm, and the IF source seen by the amplifier is 1.1 to 1.4 kohm. R_f followed to 12.7 kohm to keep R_f's noise under budget, which puts the amplifier's closed-loop gain near 18.6 dB instead of 14 dB. The IP's conversion gain is therefore several dB above the plan's +3.3 dB, and the stretch row `conv_gain_high` (at most 0 dB) is not met.

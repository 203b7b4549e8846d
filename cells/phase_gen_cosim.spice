*-----------------------------------------------------------------------------
* phase_gen_cosim.spice  phase generator gate netlist through d_cosim
*-----------------------------------------------------------------------------

.subckt phase_gen clk en p1 p2 p3 p4 cmrst bias_en ready sample VDD VSS

* corner from the rail and the temperature
.param slow = {vdd < 1.14}
.param fast = {vdd > 1.26}
.param cold = {temper < 0}

* per-corner figures of benches/logic_alone.sp (transistors)
* Ramps are the measured 10 to 90 % times divided by 0.8. Currents are the
* mean vdd current running after ready, and idle with en low.
* Each line holds slow_cold, slow_hot, fast_hot and typical in that order.
.param phase_rise   = {slow ? (cold ? 1.685n : 1.792n) : (fast ? 0.997n : 1.308n)}
.param phase_fall   = {slow ? (cold ? 0.566n : 0.583n) : (fast ? 0.264n : 0.330n)}
.param strobe_rise  = {slow ? (cold ? 0.195n : 0.277n) : (fast ? 0.199n : 0.270n)}
.param strobe_fall  = {slow ? (cold ? 0.278n : 0.269n) : (fast ? 0.071n : 0.169n)}
.param run_current  = {slow ? (cold ? 5.36u  : 5.39u)  : (fast ? 8.42u  : 6.26u)}
.param idle_current = {slow ? (cold ? 0.168u : 0.171u) : (fast ? 0.728u : 0.204u)}

* pin load of the kit cells, typical Liberty
* clk reaches the clock gate alone. en reaches the clock gate and the reset
* pins of the six flip-flops.
Cclk clk VSS 4.94f
Cen  en  VSS 32.8f

* inputs at half the rail
* XSPICE bridges and gates default to 1 ns delays, so every delay is set.
Ain [clk en] [clk_d en_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* corner bits for the SDF choice
* The logic reads them as supply_up rises, so all four share a threshold and
* a bit that must stay low gets one above any rail.
Aup   [VDD] [up_d]   supply_bridge
Aslow [VDD] [slow_d] slow_bridge
Afast [VDD] [fast_d] fast_bridge
Acold [VDD] [cold_d] cold_bridge
.model supply_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model slow_bridge   adc_bridge in_low={slow ? vdd/2 : 10} in_high={slow ? vdd/2 : 10} rise_delay=1p fall_delay=1p
.model fast_bridge   adc_bridge in_low={fast ? vdd/2 : 10} in_high={fast ? vdd/2 : 10} rise_delay=1p fall_delay=1p
.model cold_bridge   adc_bridge in_low={cold ? vdd/2 : 10} in_high={cold ? vdd/2 : 10} rise_delay=1p fall_delay=1p

* gate netlist in Icarus
* d_cosim passes every output 1 ns late. With a shorter delay it cuts short
* each time step in which an output changes, and a cut step can drop an output
* already sent (sample and p3 change 30 ps apart) or leave Icarus ahead of
* ngspice. Every edge moves alike, so gaps and strobe periods are kept.
* Any XSPICE device makes ngspice tighten trtol to 1 for the whole circuit
* unless xtrtol is set, so the sign-off configuration sets xtrtol=7.
Alogic [clk_d en_d up_d slow_d fast_d cold_d]
+      [p1_d p2_d p3_d p4_d cmrst_d bias_en_d ready_d sample_d] logic_model
.model logic_model d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/logic/cosim/phase_gen.vvp" "+sdf_dir:$ROOT/build/logic/cosim"]

* outputs with the edges of the kit cells
* The bridges drive from ground, so VSS must be the bench ground.
Aphase  [p1_d p2_d p3_d p4_d cmrst_d bias_en_d] [p1 p2 p3 p4 cmrst bias_en] phase_bridge
Astrobe [ready_d sample_d] [ready sample] strobe_bridge
.model phase_bridge  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={phase_rise} t_fall={phase_fall}
.model strobe_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={strobe_rise} t_fall={strobe_fall}

* supply current
* It scales with the rail, so it vanishes at zero supply, and moves from the
* idle to the running figure as bias_en rises.
Bsupply VDD VSS I = ({idle_current} + ({run_current} - {idle_current}) * v(bias_en, VSS) / {vdd}) * v(VDD, VSS) / {vdd}

.ends phase_gen

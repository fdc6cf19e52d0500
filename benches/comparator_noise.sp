comparator input-referred noise, a .noise estimate at the integration phase
* ngspice has no periodic noise analysis. We bias one comparator at its integration-phase
* operating point (strobe high, inputs at VDD/2, integration nodes held 150 mV below VDD through
* 1 MH chokes, which open above a few kHz, and the latch outputs held at VDD), take the
* input-referred noise density of the differential integration nodes, and weight it with the
* sinc^2 response of an integrator that runs for the integration time. A second, clocked
* comparator gives that time: from the strobe edge until the first latch output has fallen
* 10% of VDD, where regeneration takes over and later noise is divided by the latch gain.
* The kT/C noise that the reset devices leave on the integration nodes is added in quadrature,
* divided by the integration gain gm dV / I, where dV is the drop of those nodes over that time.
* The noise is referred to the comparator's own input (vdiff sits between the top plate and the
* pin), and the source resistors are noiseless, because the top-plate noise belongs to the sampler.

.options sparse

* NOISE INSTANCE
xnoise inp_noise inn_noise strobe_on trim4 trim3 trim2 trim1 trim0 decision_noise vdd 0 comparator
vdd vdd 0 {vdd}
vstrobe_on strobe_on_in 0 {vdd}
xstrobe_on strobe_on strobe_on_in vdd 0 sg13g2_buf_1
vcommon source_noise 0 {vdd/2}
rinp_noise source_noise plate_p 10k noisy=0
rinn_noise source_noise inn_noise 10k noisy=0
* array at mid-scale
xarray_noise plate_p inn_noise vdd 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 sar_dac
vdiff inp_noise plate_p 0 ac 1
xload_noise load_noise decision_noise vdd 0 sg13g2_buf_1

* integration nodes and latch outputs held at mid-integration
* The latch outputs sit on zero-volt sources, not chokes. Chokes there left the noise instance's
* tail node ill-conditioned, and the transient stopped with 'timestep too small' at some corners
* and time steps. The estimate moved by less than 0.1% where both ran.
vholdp holdp 0 {vdd - 0.15}
vholdn holdn 0 {vdd - 0.15}
lxp xnoise.xp holdp 1meg
lxn xnoise.xn holdn 1meg
vholdoutp xnoise.outp vdd 0
vholdoutn xnoise.outn vdd 0

* TRIM AT MID-CODE
vtrim4 trim4_in 0 {vdd}
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0
xtrim4 trim4 trim4_in vdd 0 sg13g2_buf_1
xtrim3 trim3 trim3_in vdd 0 sg13g2_buf_1
xtrim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xtrim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xtrim0 trim0 trim0_in vdd 0 sg13g2_buf_1

* TIMING INSTANCE
xtime inp_time inn_time strobe_time trim4 trim3 trim2 trim1 trim0 decision_time vdd 0 comparator
vclock clock 0 pulse(0 {vdd} 100n 1n 1n 4.165u 8.33u)
xclock strobe_time clock vdd 0 sg13g2_buf_1
vinp_time source_time_p 0 {vdd/2 + 0.25m}
vinn_time source_time_n 0 {vdd/2 - 0.25m}
rinp_time source_time_p inp_time 10k
rinn_time source_time_n inn_time 10k
* array at mid-scale
xarray_time inp_time inn_time vdd 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 sar_dac
xload_time load_time decision_time vdd 0 sg13g2_buf_1

* settle the SR latches, which the operating point leaves balanced
.nodeset v(decision_noise)=0 v(decision_time)=0

.control
set num_threads=1
save vdd strobe_time xtime.outp xtime.outn xtime.xp xtime.xn vholdp#branch
* A thick-oxide pair at ss, -40 C integrates for about 1 us, so the run covers the whole strobe half.
* The chokes stall the first time step at ss, -40 C on the noise instance's tail node, so they are
* cut to 1 nH for the transient, which does not need them, and restored before the noise analysis.
alter lxp 1n
alter lxn 1n
tran 1n 4.2u
alter lxp 1meg
alter lxn 1meg
let edge = 0.5 * v(vdd)[0]
let dropped = 0.9 * v(vdd)[0]
meas tran strobe_edge when v(strobe_time)=$&edge rise=1
let lower = (v(xtime.outp) + v(xtime.outn) - abs(v(xtime.outp) - v(xtime.outn))) / 2
meas tran latch_edge when lower=$&dropped fall=1
let integration = latch_edge - strobe_edge
let integration_ns = integration * 1e9
meas tran xp_at_latch find v(xtime.xp) at=$&latch_edge
meas tran xn_at_latch find v(xtime.xn) at=$&latch_edge
let drop = v(vdd)[0] - (xp_at_latch + xn_at_latch) / 2
echo integration_ns = $&integration_ns

* pair current and gm/Id from a DC step on the input
dc vdiff -0.5m 0.5m 0.5m
let current = abs(i(vholdp))
let transconductance = 2 * abs(current[2] - current[0]) / 1m
let pair_gm_over_id = transconductance / current[1]
let pair_current_na = current[1] * 1e9
let gain = transconductance * tran1.drop / current[1]
let capacitance = current[1] * tran1.integration / tran1.drop
echo pair_current_na = $&pair_current_na
echo pair_gm_over_id = $&pair_gm_over_id
echo integration_gain = $&gain

save all
noise v(xnoise.xp, xnoise.xn) vdiff dec 20 10k 100g
setplot noise1
let f = frequency
let x = pi * f * tran1.integration
let density = inoise_spectrum^2 * (sin(x) / x)^2
let n = length(f)
let slices = (density[1,n-1] + density[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
let total = mean(slices) * (n - 1)
let reset = 2 * 1.380649e-23 * ($temp + 273.15) / dc1.capacitance / dc1.gain^2
let reset_noise_uv = sqrt(reset) * 1e6
let noise_uv_estimate = sqrt(total + reset) * 1e6
echo reset_noise_uv = $&reset_noise_uv
echo noise_uv_estimate = $&noise_uv_estimate
.endc
.end

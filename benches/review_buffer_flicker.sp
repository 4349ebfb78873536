* Input-referred noise of a self-biased inverter of about 0.25 mS, for design-review finding 13
.include models.sp
.param inv_wn=3.3 inv_wp=6.6 inv_l=0.5

* The bias resistor is noiseless so that only the two devices are counted.
Vdd vdd 0 1.8
Vin source 0 dc 0 ac 1
Ccouple source in 1
Rbias in out 1e12 noisy=0
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w={inv_wn} l={inv_l} nf=1
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={inv_wp} l={inv_l} nf=1

.control
set num_threads=1
op
let gm_total_ms = (@m.xn.msky130_fd_pr__nfet_01v8[gm] + @m.xp.msky130_fd_pr__pfet_01v8[gm]) * 1e3
print gm_total_ms
noise v(out) vin dec 1 1k 10meg 1
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let noise_1k = density[0]
let noise_10meg = density[4]
* rising-edge phase noise for a 0.4 V sine at the input, L = Sv / (2 A^2)
let pn_1k_dbc = 10 * log10(noise_1k / (2 * 0.4 * 0.4))
print noise_1k noise_10meg pn_1k_dbc
quit
.endc
.end

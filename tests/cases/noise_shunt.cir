* noisy 100 ohm shunt at 290 K across the input, after the noise source of ammvec.sweeps
* The shunt makes as much noise as the source, so the noise figure is 3.01 dB.
vwire_p in_p out_p 0
vwire_n in_n out_n 0
rshunt in_p in_n 100 dtemp=-10.15
.control
set wr_singlescale
set wr_vecnames
op
noise v(o_p,o_n) vin lin 1 2.4G 2.4G
wrdata noise_shunt.txt inoise_spectrum
.endc
.end

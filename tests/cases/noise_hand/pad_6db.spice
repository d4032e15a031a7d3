* ----------------------------------------------------------------------------
* pad_6db.spice  Matched 6.02 dB balanced pi pad in place of the BDA
* ----------------------------------------------------------------------------

.subckt bda a_p a_n b_p b_n dir vcc vss

* ---- Pad for 100 ohm differential, power loss 4 --------------------------------
* Shunt Z0 (K + 1)/(K - 1) = 300 ohm across each port, series
* Z0 (K^2 - 1)/(2K) = 75 ohm split over the two legs, with K = 2.
Rsh_a  a_p a_n 300
Rsh_b  b_p b_n 300
Rse_p  a_p b_p 37.5
Rse_n  a_n b_n 37.5

* ---- DC return ---------------------------------------------------------------
* The balun centres float, so each leg needs a path to the supply. These
* are noiseless and far above the pad's values.
Rdc_ap a_p vcc 1e9 noisy=0
Rdc_an a_n vcc 1e9 noisy=0
Rdc_bp b_p vcc 1e9 noisy=0
Rdc_bn b_n vcc 1e9 noisy=0

.ends bda

# Known inputs for the model's noise integral and DC error (tests/test_model.py).
[noise]
# S(f) = white + flicker_at_1hz / f, V^2/Hz; integral from 100 Hz to 100 kHz:
#   white (f2 - f1) + flicker_at_1hz ln(f2 / f1)
white = 1e-15           # (31.6 nV/rtHz)^2
flicker_at_1hz = 1e-12  # 1 uV/rtHz at 1 Hz
f_lo = 100.0
f_hi = 100e3
# a resistor's thermal density at 27 C: 4 k T R
r_ohm = 10e3
temp_c = 27.0
thermal_v2_hz = 1.6576e-16   # 4 x 1.380649e-23 x 300.15 x 1e4

[dc]
# vout = (Vref + Vos) / beta;  sigma^2 = (sigma_Vos / beta)^2 + (Vref sigma_beta / beta^2)^2
vref = 1.0
vos = 3e-3
beta = 0.8333333333333334
vout = 1.2036
sigma_vos = 2e-3
sigma_beta = 0.5e-3
sigma_vout = 2.5057e-3    # hypot(2.4e-3, 0.72e-3), checked within 0.1%

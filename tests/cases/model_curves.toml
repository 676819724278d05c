# loop with a curved ring and pumps that lose current near the rails, for the model's tests
# ring_hz = 1.02 GHz x (1 + 0.25 (v - 0.9) - 0.14 (v - 0.9)^2), rounded to 1 kHz
# pump currents fall linearly to zero within 0.3 V of either rail, pump A 2.5% up and pump B 2.5% down
name = "curves"
mode = "dual"
n = 20
f_ref_hz = 50e6
icp_a = 17.425e-6
icp_b = 16.575e-6
r_ohm = 60e3
c1_f = 12e-12
c2_f = 0.2e-12
kv_hz_per_v = 250e6
ring_v = [0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50]
ring_hz = [8.155920e+08, 8.568000e+08, 8.951520e+08, 9.306480e+08, 9.632880e+08, 9.930720e+08, 1.020000e+09, 1.044072e+09, 1.065288e+09, 1.083648e+09, 1.099152e+09, 1.111800e+09, 1.121592e+09]
pump_v = [0.00, 0.10, 0.20, 0.30, 0.45, 0.90, 1.35, 1.50, 1.60, 1.70, 1.80]
pump_up_a = [1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.1617e-05, 5.8083e-06, 0.0000e+00]
pump_dn_a = [0.0000e+00, 5.8083e-06, 1.1617e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05, 1.7425e-05]
pump_up_b = [1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.1050e-05, 5.5250e-06, 0.0000e+00]
pump_dn_b = [0.0000e+00, 5.5250e-06, 1.1050e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05, 1.6575e-05]
reset_width_s = 250e-12
div_delay_s = 300e-12
skew_s = -4.6e-12
ref_duty = 0.505

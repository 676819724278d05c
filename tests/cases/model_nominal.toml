# nominal loop of the loop budget, dual-edge at 1.0 GHz, ideal pumps and ring
name = "nominal"
mode = "dual"
n = 20
f_ref_hz = 50e6
icp_a = 17e-6
icp_b = 17e-6
r_ohm = 60e3
c1_f = 12e-12
c2_f = 0.2e-12
kv_hz_per_v = 250e6

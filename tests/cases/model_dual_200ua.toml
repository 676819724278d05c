# the nominal loop at 200 uA a pump: dual-edge holds 30 MHz, while fallback (400 uA on one edge a
# period) has no -3 dB point below Nyquist
name = "dual_200ua"
mode = "dual"
n = 20
f_ref_hz = 50e6
icp_a = 200e-6
icp_b = 200e-6
r_ohm = 60e3
c1_f = 12e-12
c2_f = 0.2e-12
kv_hz_per_v = 250e6

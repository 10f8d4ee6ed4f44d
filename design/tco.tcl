# TCO design input

# process and operating range
kit          sky130A
f_out        8e6
n            1
vdd          1.8
temp_min     -40
temp_max     125

# loop start values
r_ref        100e3
cfb_ratio    64
chop_div     16
loop_ugf     {25e3 40e3}
int_gain_db  80
vco_range    {0.6 1.6}
ugf_acquire  40e3
# the tracking bandwidth is 8 kHz, not the plan's 12 kHz: with R1's fine leg at
# d = 0.998 the flat ff words wander by 593 ppm at 12 kHz and 377 ppm at 8 kHz
ugf_track    8e3
# the acquisition runs 400 periods (50 us at 40 kHz) so that the loop settles before
# the step at every corner; at 120 periods the estimate was 83 to 259 us
acq_periods  400
cfb_ratios   {16 24 32 48 64 96 128}
buffer_error 1e-3

# SCR settling and switches
gamma_target 24
dead_time    1e-9
switch_l     0.15
switch_w     {0.84 1.0 1.5 2.0 3.0}
steer_w      {0.42 0.84}
driver_wn    0.42
driver_wp    0.84

# leakage into V_FB
vbuf_offset  5e-3
leak_ppm     100

# reference paths
fine_fraction {0.0625 0.125 0.125}
leak_share_max 0.2
path_ron     0.0005

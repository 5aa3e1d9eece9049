// Typical values at tt, set by hand from the tt records of README (extracted core, nominal
// burst: lead_p 10.30 ns, trail_p 9.377 ns, rise 5.89 ns, fall 5.79 ns) and the leg block
// testbench (level 3.161 V), until the model testbench writes them.
parameter real delay_down_off_p = 4.0,
parameter real delay_up_on_p = 8.44,
parameter real delay_up_off_p = 3.2,
parameter real delay_down_on_p = 7.8,
parameter real min_command_p = 4.4,
parameter real min_hold_p = 2.5,
parameter real tau_up_p = 2.68,
parameter real tau_down_p = 2.64,
parameter real level_p = 3.161,
parameter real delay_down_off_n = 4.0,
parameter real delay_up_on_n = 8.44,
parameter real delay_up_off_n = 3.2,
parameter real delay_down_on_n = 7.8,
parameter real min_command_n = 4.4,
parameter real min_hold_n = 2.5,
parameter real tau_up_n = 2.68,
parameter real tau_down_n = 2.64,
parameter real level_n = 3.161,
parameter real tau_float = 48.0,
parameter real step_ns = 0.05,
parameter real settle_v = 1e-4

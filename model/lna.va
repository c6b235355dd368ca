`include "disciplines.vams"
`include "constants.vams"

module lna_model(rfin, lg, ls, ld, rfout, iref, vdd, vss);
inout rfin, lg, ls, ld, rfout, iref, vdd, vss;
electrical rfin, lg, ls, ld, rfout, iref, vdd, vss;
electrical clamp_drain, clamp_junction, gate, m1_drain, damp;

// clamp at the pad's bias of 0 V
parameter real c_clamp_wire = 40e-15 from [0:inf);
parameter real r_clamp_drain = 0.5 from (0:inf);
parameter real c_clamp_gate = 50e-15 from [0:inf);
parameter real r_clamp_body = 3.0 from (0:inf);
parameter real c_clamp_junction = 90e-15 from [0:inf);
parameter real g_clamp_junction = 1e-9 from [0:inf);

// input coupling and gate bias
parameter real c_block = 3e-12 from (0:inf);
parameter real r_bias = 10e3 from (0:inf);
parameter real r_mirror = 2.7e3 from (0:inf);
parameter real c_mirror = 3e-12 from [0:inf);

// gain mode, 1 for the low-gain mode
(*type="instance"*) parameter integer low_gain = 0 from [0:1];

// m1, with its drain into the cascode's source
parameter real gm1 = 60e-3 from [0:inf);
parameter real gmb1 = 0 from [0:inf);
parameter real gds1 = 1e-3 from [0:inf);
parameter real gamma1 = 1.0 from [0:inf);
parameter real c_m1 = 90e-15 from [0:inf);
parameter real c_mb1 = 20e-15 from [0:inf);
parameter real c_gs = 400e-15 from [0:inf);
parameter real c_gx = 30e-15 from [0:inf);
parameter real c_gd = 0 from [0:inf);
parameter real c_g = 30e-15 from [0:inf);
parameter real c_s = 20e-15 from [0:inf);
parameter real c_sx = 30e-15 from [0:inf);
parameter real c_sd = 0 from [0:inf);

// high gain, m2a and m2b as one current buffer into ld, gates at ac ground
parameter real c_x = 300e-15 from [0:inf);
parameter real gm2 = 80e-3 from [0:inf);
parameter real gds2 = 0.2e-3 from [0:inf);
parameter real gamma2 = 1.0 from [0:inf);
parameter real c_m2 = 80e-15 from [0:inf);
parameter real c_xd = 40e-15 from [0:inf);
parameter real c_d = 200e-15 from [0:inf);

// low gain, m2a alone into ld and the dump cascode m3 into vdd
parameter real c_x_low = 300e-15 from [0:inf);
parameter real gm2_low = 20e-3 from [0:inf);
parameter real gds2_low = 0.05e-3 from [0:inf);
parameter real gamma2_low = 1.0 from [0:inf);
parameter real c_m2_low = 20e-15 from [0:inf);
parameter real c_xd_low = 10e-15 from [0:inf);
parameter real c_d_low = 200e-15 from [0:inf);
parameter real gm3 = 60e-3 from [0:inf);
parameter real gds3 = 0.15e-3 from [0:inf);
parameter real gamma3 = 1.0 from [0:inf);
parameter real c_m3 = 60e-15 from [0:inf);

// tank and output
parameter real r_d = 1.4e3 from (0:inf);
parameter real c_out = 450e-15 from (0:inf);
parameter real r_bleed = 2e3 from (0:inf);

// supply decoupling and its damping
parameter real c_supply = 20e-12 from [0:inf);
parameter real r_damp = 7.5 from (0:inf);
parameter real c_damp = 0 from [0:inf);

// wiring of the drawn macro
parameter real c_rfin_wire = 0 from [0:inf);
parameter real c_lg_wire = 0 from [0:inf);
parameter real c_block_wire = 0 from [0:inf);
parameter real c_gate_wire = 0 from [0:inf);
parameter real c_ls_wire = 0 from [0:inf);
parameter real c_ld_wire = 0 from [0:inf);
parameter real c_out_wire = 0 from [0:inf);
parameter real c_rfout_wire = 0 from [0:inf);
parameter real c_iref_wire = 0 from [0:inf);
parameter real c_supply_wire = 0 from [0:inf);
parameter real c_damp_wire = 0 from [0:inf);

real four_kt;
real c_x_mode, gm2_mode, gds2_mode, gamma2_mode, c_m2_mode, c_xd_mode, c_d_mode, gm3_mode, gds3_mode, c_m3_mode;

analog begin
    four_kt = 4 * `P_K * $temperature;

    // cascode of the selected mode
    // The mode selects values rather than contributions. A branch with its current, charge and noise inside an
    // if on a parameter put the compiled model 0.04 dB off in ac.
    c_x_mode = low_gain ? c_x_low : c_x;
    gm2_mode = low_gain ? gm2_low : gm2;
    gds2_mode = low_gain ? gds2_low : gds2;
    gamma2_mode = low_gain ? gamma2_low : gamma2;
    c_m2_mode = low_gain ? c_m2_low : c_m2;
    c_xd_mode = low_gain ? c_xd_low : c_xd;
    c_d_mode = low_gain ? c_d_low : c_d;
    gm3_mode = low_gain ? gm3 : 0;
    gds3_mode = low_gain ? gds3 : 0;
    c_m3_mode = low_gain ? c_m3 : 0;

    // clamp
    I(rfin, vss) <+ ddt(c_clamp_wire * V(rfin, vss));
    I(rfin, clamp_drain) <+ V(rfin, clamp_drain) / r_clamp_drain;
    I(rfin, clamp_drain) <+ white_noise(four_kt / r_clamp_drain, "clamp");
    I(clamp_drain, vss) <+ ddt(c_clamp_gate * V(clamp_drain, vss));
    I(clamp_drain, clamp_junction) <+ V(clamp_drain, clamp_junction) / r_clamp_body;
    I(clamp_drain, clamp_junction) <+ white_noise(four_kt / r_clamp_body, "clamp");
    I(clamp_junction, vss) <+ g_clamp_junction * V(clamp_junction, vss);
    I(clamp_junction, vss) <+ ddt(c_clamp_junction * V(clamp_junction, vss));

    // input coupling and gate bias
    I(lg, gate) <+ ddt(c_block * V(lg, gate));
    I(gate, iref) <+ V(gate, iref) / r_bias;
    I(gate, iref) <+ white_noise(four_kt / r_bias, "rb");
    I(iref, vss) <+ V(iref, vss) / r_mirror + ddt(c_mirror * V(iref, vss));

    // m1
    I(gate, ls) <+ ddt(c_gs * V(gate, ls));
    I(gate, m1_drain) <+ ddt(c_gx * V(gate, m1_drain));
    I(gate, ld) <+ ddt(c_gd * V(gate, ld));
    I(gate, vss) <+ ddt(c_g * V(gate, vss));
    I(m1_drain, ls) <+ gm1 * V(gate, ls) - gmb1 * V(ls, vss) + gds1 * V(m1_drain, ls);
    I(m1_drain, ls) <+ ddt(c_mb1 * V(ls, vss) - c_m1 * V(gate, ls));
    I(m1_drain, ls) <+ white_noise(four_kt * gamma1 * gm1, "m1");
    I(ls, vss) <+ ddt(c_s * V(ls, vss));
    I(m1_drain, ls) <+ ddt(c_sx * V(m1_drain, ls));
    I(ls, ld) <+ ddt(c_sd * V(ls, ld));

    // cascode into ld and dump cascode into vdd, gates at ac ground
    // Keep M3 a buffer of its own rather than a share of gm2. In low gain M2a's noise leaves its source into
    // m1_drain and returns mostly through M3, so three quarters of it reach ld against a quarter of the signal.
    I(m1_drain, vss) <+ ddt(c_x_mode * V(m1_drain, vss));
    I(ld, m1_drain) <+ -gm2_mode * V(m1_drain, vss) + gds2_mode * V(ld, m1_drain);
    I(ld, m1_drain) <+ ddt(c_m2_mode * V(m1_drain, vss));
    I(ld, m1_drain) <+ white_noise(four_kt * gamma2_mode * gm2_mode, "m2");
    I(ld, m1_drain) <+ ddt(c_xd_mode * V(ld, m1_drain));
    I(ld, vss) <+ ddt(c_d_mode * V(ld, vss));
    I(vdd, m1_drain) <+ -gm3_mode * V(m1_drain, vss) + gds3_mode * V(vdd, m1_drain);
    I(vdd, m1_drain) <+ ddt(c_m3_mode * V(m1_drain, vss));
    I(vdd, m1_drain) <+ white_noise(four_kt * gamma3 * gm3_mode, "m3");

    // tank and output
    I(ld, vdd) <+ V(ld, vdd) / r_d;
    I(ld, vdd) <+ white_noise(four_kt / r_d, "rd");
    I(ld, rfout) <+ ddt(c_out * V(ld, rfout));
    I(rfout, vss) <+ V(rfout, vss) / r_bleed;
    I(rfout, vss) <+ white_noise(four_kt / r_bleed, "rbl");

    // supply decoupling
    I(vdd, vss) <+ ddt(c_supply * V(vdd, vss));
    I(vdd, damp) <+ V(vdd, damp) / r_damp;
    I(vdd, damp) <+ white_noise(four_kt / r_damp, "rdamp");
    I(damp, vss) <+ ddt(c_damp * V(damp, vss));

    // wiring
    I(rfin, vss) <+ ddt(c_rfin_wire * V(rfin, vss));
    I(lg, vss) <+ ddt(c_lg_wire * V(lg, vss));
    I(lg, gate) <+ ddt(c_block_wire * V(lg, gate));
    I(gate, vss) <+ ddt(c_gate_wire * V(gate, vss));
    I(ls, vss) <+ ddt(c_ls_wire * V(ls, vss));
    I(ld, vss) <+ ddt(c_ld_wire * V(ld, vss));
    I(ld, rfout) <+ ddt(c_out_wire * V(ld, rfout));
    I(rfout, vss) <+ ddt(c_rfout_wire * V(rfout, vss));
    I(iref, vss) <+ ddt(c_iref_wire * V(iref, vss));
    I(vdd, vss) <+ ddt(c_supply_wire * V(vdd, vss));
    I(damp, vss) <+ ddt(c_damp_wire * V(damp, vss));
end
endmodule

// Zarquad quadrature mixer, behavioural model for OpenVAF
// The Q phase of the LO is its derivative over omega, rotated by the PTRIM step and the part's own
// phase error. Both LO phases are limited with tanh and multiply an RF current that compresses as
// tanh. Each channel has its own IF pole, and drives the pins through an output resistance about a
// common mode, so the 1 pF || 10 kohm loads act on it as on the macro.
`include "disciplines.vams"
`include "constants.vams"

module zq_mixer(vcc, vddl, gnd, lop, lon, rfp, rfn, ibias, ifip, ifin, ifqp, ifqn,
                ptrim0, ptrim1, ptrim2, ptrim3, gtrim0, gtrim1, gtrim2, gtrim3);
inout vcc, vddl, gnd, lop, lon, rfp, rfn, ibias, ifip, ifin, ifqp, ifqn;
inout ptrim0, ptrim1, ptrim2, ptrim3, gtrim0, gtrim1, gtrim2, gtrim3;
electrical vcc, vddl, gnd, lop, lon, rfp, rfn, ibias, ifip, ifin, ifqp, ifqn;
electrical ptrim0, ptrim1, ptrim2, ptrim3, gtrim0, gtrim1, gtrim2, gtrim3;
electrical lo_q, if_i, if_q;

// pin terminations
parameter real f_lo = 24e9 from (0:inf);
parameter real r_lo = 50 from (0:inf);
parameter real r_rf = 50 from (0:inf);
parameter real r_bias = 9e3 from (0:inf);

// RF transconductor, differential collector current over differential pin voltage
parameter real gm = 20e-3 from (0:inf);
parameter real i_sat = 1e-3 from (0:inf);

// LO limiting, whose fundamental sets the quads' conversion
parameter real lo_gain = 5 from (0:inf);

// IF loads and followers, I channel at GTRIM 8
parameter real r_if = 600 from (0:inf);
parameter real f_if = 1.4e9 from (0:inf);
parameter real r_out = 150 from (0:inf);
parameter real v_out = 1.65;

// imbalance of the part at codes 8, Q phase lead and Q over I gain
parameter real phase_error_deg = 0;
parameter real gain_error_db = 0;

// trim decode
parameter real v_edge = 0.02 from (0:inf);

// PTRIM, added Q lag at the IF
parameter real ptrim_deg_0 = 0;
parameter real ptrim_deg_1 = 0;
parameter real ptrim_deg_2 = 0;
parameter real ptrim_deg_3 = 0;
parameter real ptrim_deg_4 = 0;
parameter real ptrim_deg_5 = 0;
parameter real ptrim_deg_6 = 0;
parameter real ptrim_deg_7 = 0;
parameter real ptrim_deg_8 = 0;
parameter real ptrim_deg_9 = 0;
parameter real ptrim_deg_10 = 0;
parameter real ptrim_deg_11 = 0;
parameter real ptrim_deg_12 = 0;
parameter real ptrim_deg_13 = 0;
parameter real ptrim_deg_14 = 0;
parameter real ptrim_deg_15 = 0;
// PTRIM, added Q over I gain
parameter real ptrim_db_0 = 0;
parameter real ptrim_db_1 = 0;
parameter real ptrim_db_2 = 0;
parameter real ptrim_db_3 = 0;
parameter real ptrim_db_4 = 0;
parameter real ptrim_db_5 = 0;
parameter real ptrim_db_6 = 0;
parameter real ptrim_db_7 = 0;
parameter real ptrim_db_8 = 0;
parameter real ptrim_db_9 = 0;
parameter real ptrim_db_10 = 0;
parameter real ptrim_db_11 = 0;
parameter real ptrim_db_12 = 0;
parameter real ptrim_db_13 = 0;
parameter real ptrim_db_14 = 0;
parameter real ptrim_db_15 = 0;
// GTRIM, added Q over I gain
parameter real gtrim_db_0 = 0;
parameter real gtrim_db_1 = 0;
parameter real gtrim_db_2 = 0;
parameter real gtrim_db_3 = 0;
parameter real gtrim_db_4 = 0;
parameter real gtrim_db_5 = 0;
parameter real gtrim_db_6 = 0;
parameter real gtrim_db_7 = 0;
parameter real gtrim_db_8 = 0;
parameter real gtrim_db_9 = 0;
parameter real gtrim_db_10 = 0;
parameter real gtrim_db_11 = 0;
parameter real gtrim_db_12 = 0;
parameter real gtrim_db_13 = 0;
parameter real gtrim_db_14 = 0;
parameter real gtrim_db_15 = 0;
// GTRIM, Q channel IF pole
parameter real gtrim_pole_0 = 1400000000.0;
parameter real gtrim_pole_1 = 1400000000.0;
parameter real gtrim_pole_2 = 1400000000.0;
parameter real gtrim_pole_3 = 1400000000.0;
parameter real gtrim_pole_4 = 1400000000.0;
parameter real gtrim_pole_5 = 1400000000.0;
parameter real gtrim_pole_6 = 1400000000.0;
parameter real gtrim_pole_7 = 1400000000.0;
parameter real gtrim_pole_8 = 1400000000.0;
parameter real gtrim_pole_9 = 1400000000.0;
parameter real gtrim_pole_10 = 1400000000.0;
parameter real gtrim_pole_11 = 1400000000.0;
parameter real gtrim_pole_12 = 1400000000.0;
parameter real gtrim_pole_13 = 1400000000.0;
parameter real gtrim_pole_14 = 1400000000.0;
parameter real gtrim_pole_15 = 1400000000.0;

// value of a 16-entry table at a 4-bit code given as bit levels between 0 and 1
// Each bit interpolates linearly, so a code on exact levels picks its own entry.
analog function real by_code;
  input b0, b1, b2, b3, t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
  real b0, b1, b2, b3, t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10, t11, t12, t13, t14, t15;
  real p0, p1, p2, p3, p4, p5, p6, p7, r0, r1, r2, r3;
  begin
    p0 = t0 + b0 * (t1 - t0);
    p1 = t2 + b0 * (t3 - t2);
    p2 = t4 + b0 * (t5 - t4);
    p3 = t6 + b0 * (t7 - t6);
    p4 = t8 + b0 * (t9 - t8);
    p5 = t10 + b0 * (t11 - t10);
    p6 = t12 + b0 * (t13 - t12);
    p7 = t14 + b0 * (t15 - t14);
    r0 = p0 + b1 * (p1 - p0);
    r1 = p2 + b1 * (p3 - p2);
    r2 = p4 + b1 * (p5 - p4);
    r3 = p6 + b1 * (p7 - p6);
    p0 = r0 + b2 * (r1 - r0);
    p1 = r2 + b2 * (r3 - r2);
    by_code = p0 + b3 * (p1 - p0);
  end
endfunction

real half, pb0, pb1, pb2, pb3, gb0, gb1, gb2, gb3;
real rotation, q_gain, f_q, c_i, c_q;
real lo_i_in, lo_q_in, lo_i, lo_q_lim, i_rf, i_if_i, i_if_q;

analog begin
  // trim words from the pin levels
  half = V(vddl, gnd) / 2;
  pb0 = 0.5 * (1 + tanh((V(ptrim0, gnd) - half) / v_edge));
  pb1 = 0.5 * (1 + tanh((V(ptrim1, gnd) - half) / v_edge));
  pb2 = 0.5 * (1 + tanh((V(ptrim2, gnd) - half) / v_edge));
  pb3 = 0.5 * (1 + tanh((V(ptrim3, gnd) - half) / v_edge));
  gb0 = 0.5 * (1 + tanh((V(gtrim0, gnd) - half) / v_edge));
  gb1 = 0.5 * (1 + tanh((V(gtrim1, gnd) - half) / v_edge));
  gb2 = 0.5 * (1 + tanh((V(gtrim2, gnd) - half) / v_edge));
  gb3 = 0.5 * (1 + tanh((V(gtrim3, gnd) - half) / v_edge));

  rotation = `M_PI / 180 * (phase_error_deg
      + by_code(pb0, pb1, pb2, pb3,
          ptrim_deg_0, ptrim_deg_1, ptrim_deg_2, ptrim_deg_3,
          ptrim_deg_4, ptrim_deg_5, ptrim_deg_6, ptrim_deg_7,
          ptrim_deg_8, ptrim_deg_9, ptrim_deg_10, ptrim_deg_11,
          ptrim_deg_12, ptrim_deg_13, ptrim_deg_14, ptrim_deg_15));
  q_gain = pow(10, (gain_error_db
      + by_code(pb0, pb1, pb2, pb3,
          ptrim_db_0, ptrim_db_1, ptrim_db_2, ptrim_db_3,
          ptrim_db_4, ptrim_db_5, ptrim_db_6, ptrim_db_7,
          ptrim_db_8, ptrim_db_9, ptrim_db_10, ptrim_db_11,
          ptrim_db_12, ptrim_db_13, ptrim_db_14, ptrim_db_15)
      + by_code(gb0, gb1, gb2, gb3,
          gtrim_db_0, gtrim_db_1, gtrim_db_2, gtrim_db_3,
          gtrim_db_4, gtrim_db_5, gtrim_db_6, gtrim_db_7,
          gtrim_db_8, gtrim_db_9, gtrim_db_10, gtrim_db_11,
          gtrim_db_12, gtrim_db_13, gtrim_db_14, gtrim_db_15)) / 20);
  f_q = by_code(gb0, gb1, gb2, gb3,
          gtrim_pole_0, gtrim_pole_1, gtrim_pole_2, gtrim_pole_3,
          gtrim_pole_4, gtrim_pole_5, gtrim_pole_6, gtrim_pole_7,
          gtrim_pole_8, gtrim_pole_9, gtrim_pole_10, gtrim_pole_11,
          gtrim_pole_12, gtrim_pole_13, gtrim_pole_14, gtrim_pole_15);

  // LO in quadrature
  I(lo_q, gnd) <+ V(lo_q, gnd);
  I(lo_q, gnd) <+ -ddt(V(lop, lon)) / (2 * `M_PI * f_lo);
  lo_i_in = V(lop, lon);
  lo_q_in = V(lo_q, gnd) * cos(rotation) - V(lop, lon) * sin(rotation);
  lo_i = tanh(lo_gain * lo_i_in);
  lo_q_lim = tanh(lo_gain * lo_q_in);

  // RF current and the quads
  i_rf = i_sat * tanh(gm * V(rfp, rfn) / i_sat);
  i_if_i = i_rf * lo_i;
  i_if_q = q_gain * i_rf * lo_q_lim;

  // IF poles, open-circuit differential output
  c_i = 1 / (2 * `M_PI * r_if * f_if);
  c_q = 1 / (2 * `M_PI * r_if * f_q);
  I(if_i, gnd) <+ V(if_i, gnd) / r_if + ddt(c_i * V(if_i, gnd)) + i_if_i;
  I(if_q, gnd) <+ V(if_q, gnd) / r_if + ddt(c_q * V(if_q, gnd)) + i_if_q;

  // output stage
  I(ifip, gnd) <+ (V(ifip, gnd) - v_out - V(if_i, gnd) / 2) / r_out;
  I(ifin, gnd) <+ (V(ifin, gnd) - v_out + V(if_i, gnd) / 2) / r_out;
  I(ifqp, gnd) <+ (V(ifqp, gnd) - v_out - V(if_q, gnd) / 2) / r_out;
  I(ifqn, gnd) <+ (V(ifqn, gnd) - v_out + V(if_q, gnd) / 2) / r_out;

  // input terminations
  I(lop, gnd) <+ V(lop, gnd) / r_lo;
  I(lon, gnd) <+ V(lon, gnd) / r_lo;
  I(rfp, gnd) <+ V(rfp, gnd) / r_rf;
  I(rfn, gnd) <+ V(rfn, gnd) / r_rf;
  I(ibias, gnd) <+ V(ibias, gnd) / r_bias;
end
endmodule

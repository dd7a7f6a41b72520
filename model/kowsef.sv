// Real-number model of one KOWSEF channel, advanced by the testbench's step clock.

`timescale 1ns / 1ps

// CONVEYOR
// X follows Y inside the tracking range and holds at its edges, behind the X impedance RX + s LX.
// The X stage carries the current that leaves X, through the X resistor and the X node capacitance,
// in a PMOS and an NMOS half under the class-AB law: ip - in is that current and ip in = IQ^2. ZP
// copies ip and in with its own gains, and ZN copies them inverted through its mirrors with its own.
// The gains are one unless a mismatch sample sets them, and then the even part of ip + in reaches Z.
// X's error against Y can step where the NMOS pair turns on at low Y and where the PMOS pair turns
// off at high Y, each along a logistic share, and the steps are zero unless a mismatch sample sets
// them. The X loop's lag is taken to first order, which holds far below its bandwidth.
module ccii #(
  parameter real RX      = 0.0,     // X series resistance, ohm
  parameter real LX      = 0.0,     // X series inductance, H
  parameter real CX_P    = 0.0,     // X node capacitance whose current reaches ZP, F
  parameter real CX_N    = 0.0,     // and ZN
  parameter real ALPHA_P = 1.0,     // ZP current over X current
  parameter real ALPHA_N = 1.0,     // ZN current over X current, inverted
  parameter real RZ_P    = 1.0e12,  // ZP output resistance, ohm
  parameter real RZ_N    = 1.0e12,  // ZN output resistance, ohm
  parameter real Y_LOW   = 0.0,     // tracking range, V
  parameter real Y_HIGH  = 1.8,
  parameter real IQ      = 0.0,     // quiescent current of each half of the X stage, A
  parameter real R       = 1.0e5,   // X resistor, ohm
  parameter real STEP    = 1.0e-7   // s
) (
  input  real y,       // Y now
  input  real y_last,  // Y one step earlier
  input  real vcm,
  input  real far,     // far end of the X resistor
  input  real zp,      // ZP and ZN pin voltages
  input  real zn,
  output real ix,      // current out of X through the resistor
  output real izp,     // currents out of the Z pins
  output real izn
);
  real x, x_last, slew, stage_p, stage_n;

  // Copy gains of each Z output, PMOS half and NMOS half
  real zp_p = 1.0;
  real zp_n = 1.0;
  real zn_p = 1.0;
  real zn_n = 1.0;

  // Steps of the X-to-Y error at the low and high hand-over, each with its centre and width, V
  real step_low = 0.0;
  real handover_low = 0.4;
  real width_low = 0.05;
  real step_high = 0.0;
  real handover_high = 0.9;
  real width_high = 0.05;

  function automatic real share(input real level, input real centre, input real width);
    share = 1.0 / (1.0 + $exp(-(level - centre) / width));
  endfunction

  function automatic real error(input real level);
    error = step_low * share(level, handover_low, width_low) + step_high * share(level, handover_high, width_high);
  endfunction

  function automatic real track(input real level);
    track = level < Y_LOW ? Y_LOW : (level > Y_HIGH ? Y_HIGH : level);
  endfunction

  // PMOS half of the X stage when it carries the current stage, under ip in = IQ^2
  function automatic real half_p(input real stage);
    half_p = 0.5 * (stage + $sqrt(stage * stage + 4.0 * IQ * IQ));
  endfunction

  assign x       = track(y) + error(y) - error(vcm);
  assign x_last  = track(y_last) + error(y_last) - error(vcm);
  assign slew    = (x - x_last) / STEP;
  assign ix      = (x - far) / (R + RX) - LX * slew / ((R + RX) * (R + RX));
  // The X stage's current as each output copies it
  assign stage_p = ix + CX_P * slew;
  assign stage_n = ix + CX_N * slew;
  assign izp     =  ALPHA_P * (zp_p * half_p(stage_p) - zp_n * (half_p(stage_p) - stage_p)) - (zp - vcm) / RZ_P;
  assign izn     = -ALPHA_N * (zn_p * half_p(stage_n) - zn_n * (half_p(stage_n) - stage_n)) - (zn - vcm) / RZ_N;
endmodule

// FOLLOWER
// The output error moves by the sample's step as the input pairs hand over, along a logistic share
// centred on HANDOVER, and the step is zero unless a mismatch sample sets it.
module follower #(
  parameter real GAIN           = 1.0,
  parameter real OFFSET         = 0.0,   // V
  parameter real SWING_LOW      = 0.0,   // V
  parameter real SWING_HIGH     = 1.8,
  parameter real HANDOVER       = 0.9,   // input where the NMOS pair has half its tail, V
  parameter real HANDOVER_WIDTH = 0.05   // V
) (
  input  real in,
  input  real vcm,
  output real out
);
  real ideal;

  // Change of the output error from the PMOS pair's range to the NMOS pair's, V
  real step_error = 0.0;

  function automatic real share(input real level);
    share = 1.0 / (1.0 + $exp(-(level - HANDOVER) / HANDOVER_WIDTH));
  endfunction

  assign ideal = vcm + OFFSET + GAIN * (in - vcm) + step_error * (share(in) - share(vcm));
  assign out   = ideal < SWING_LOW ? SWING_LOW : (ideal > SWING_HIGH ? SWING_HIGH : ideal);
endmodule

// SAMPLER
// The switch and the follower's output resistance charge the hold capacitor while the clock is
// high. The time constant is far below the step, so the charge is taken exactly over each step.
module sampler #(
  parameter real RON  = 1.0e4,   // switch and driver resistance, ohm
  parameter real CH   = 2.0e-12, // F
  parameter real START = 0.9,    // V
  parameter real STEP = 1.0e-7
) (
  input  logic step,
  input  logic clock,
  input  real  in,
  output real  hold
);
  localparam real SHARE = 1.0 - $exp(-STEP / (RON * CH));

  initial hold = START;

  always @(posedge step)
    if (clock) hold <= hold + SHARE * (in - hold);
endmodule

// CHANNEL
// Node na is advanced on the rising edge of the step clock and nb on the falling edge, a
// staggered scheme that adds no damping to the two-integrator loop.
module kowsef #(
  parameter real STEP = 1.0e-7
) (
  input  logic step,
  input  logic clock,   // ADC sampling clock, high to track
  input  real  vin,
  input  real  vnoise,  // output noise, V
  output real  vout,
  output real  hold
);
  `include "parameters.svh"

  localparam real C_NA = C1 + CONVEYOR_CZ_N + CONVEYOR_CY;
  localparam real C_NB = C2 + CONVEYOR_CZ_P + CONVEYOR_CY + FOLLOWER_CIN;

  real vcm, na, na_last, nb, nb_last, vin_last, follower_out;
  real iin, izp0, izn0, ix1, izp1, izn1, ix2, izp2, izn2;

  initial begin
    vcm = VDD / 2.0;
    na = vcm;
    na_last = vcm;
    nb = vcm;
    nb_last = vcm;
    vin_last = vcm;
  end

  always @(posedge step) vin_last <= vin;

  // V-I CONVERTER
  // R0 runs from X into na, so the X current itself is the filter's input, and a step of X's error
  // at a hand-over of the input pairs reaches the filter with gain one. The ccii_vi cell has no Z outputs, so the
  // module's are left open, and its X port comes from its own block run.
  ccii #(.RX(CONVERTER_RX), .LX(CONVERTER_LX), .Y_LOW(CONVERTER_Y_LOW), .Y_HIGH(CONVERTER_Y_HIGH), .IQ(CONVEYOR_IQ),
         .R(R0), .STEP(STEP))
    converter (.y(vin), .y_last(vin_last), .vcm(vcm), .far(na), .zp(vcm), .zn(vcm), .ix(iin), .izp(izp0), .izn(izn0));

  // FIRST INTEGRATOR
  ccii #(.RX(CONVEYOR_RX), .LX(CONVEYOR_LX), .CX_P(CONVEYOR_CX_P), .CX_N(CONVEYOR_CX_N), .ALPHA_P(CONVEYOR_ALPHA_P), .ALPHA_N(CONVEYOR_ALPHA_N),
         .RZ_P(CONVEYOR_RZ_P), .RZ_N(CONVEYOR_RZ_N), .Y_LOW(CONVEYOR_Y_LOW), .Y_HIGH(CONVEYOR_Y_HIGH), .IQ(CONVEYOR_IQ),
         .R(R1), .STEP(STEP))
    first (.y(na), .y_last(na_last), .vcm(vcm), .far(vcm), .zp(nb), .zn(vcm), .ix(ix1), .izp(izp1), .izn(izn1));

  // SECOND INTEGRATOR
  ccii #(.RX(CONVEYOR_RX), .LX(CONVEYOR_LX), .CX_P(CONVEYOR_CX_P), .CX_N(CONVEYOR_CX_N), .ALPHA_P(CONVEYOR_ALPHA_P), .ALPHA_N(CONVEYOR_ALPHA_N),
         .RZ_P(CONVEYOR_RZ_P), .RZ_N(CONVEYOR_RZ_N), .Y_LOW(CONVEYOR_Y_LOW), .Y_HIGH(CONVEYOR_Y_HIGH), .IQ(CONVEYOR_IQ),
         .R(R2), .STEP(STEP))
    second (.y(nb), .y_last(nb_last), .vcm(vcm), .far(vcm), .zp(vcm), .zn(na), .ix(ix2), .izp(izp2), .izn(izn2));

  // NODES
  always @(posedge step) begin
    na_last <= na;
    na      <= na + STEP * (iin + izn2 - (na - vcm) / RQ) / C_NA;
  end

  always @(negedge step) begin
    nb_last <= nb;
    nb      <= nb + STEP * izp1 / C_NB;
  end

  // ADC DRIVER AND INPUT
  follower #(.GAIN(FOLLOWER_GAIN), .OFFSET(FOLLOWER_OFFSET), .SWING_LOW(FOLLOWER_SWING_LOW),
             .SWING_HIGH(FOLLOWER_SWING_HIGH), .HANDOVER(FOLLOWER_HANDOVER), .HANDOVER_WIDTH(FOLLOWER_HANDOVER_WIDTH))
    driver (.in(nb), .vcm(vcm), .out(follower_out));

  assign vout = follower_out + vnoise;

  sampler #(.RON(FOLLOWER_ROUT + SWITCH_RON), .CH(CH), .START(VDD / 2.0), .STEP(STEP))
    adc_input (.step(step), .clock(clock), .in(vout), .hold(hold));
endmodule

// Testbench of the channel model: sine responses for the cutoff, or a long record of held samples.

`timescale 1ns / 1ps

module bench;
  parameter real STEP = 1.0e-7;           // s
  parameter real SAMPLE_RATE = 20.0e3;    // Hz
  localparam real PI = 3.141592653589793;
  localparam int SAMPLE_STEPS = $rtoi(1.0 / (SAMPLE_RATE * STEP) + 0.5);

  logic step = 1'b0;
  logic clock = 1'b1;
  real vin, vnoise, vout, hold, vcm, amplitude;
  string mode, input_file, output_file, noise_file;
  int inputs, outputs, noises;

  kowsef #(.STEP(STEP)) dut (.step(step), .clock(clock), .vin(vin), .vnoise(vnoise), .vout(vout), .hold(hold));

  always #(STEP * 0.5e9) step = ~step;

  // SINE RESPONSE
  // The response is taken over a whole number of periods after the settling time, with the
  // window's mean removed so that the offset does not leak into it.
  task automatic sine_response(input real frequency);
    int settle, window;
    real phase, level, sum, sum_sin, sum_cos, sum_hold_sin, sum_hold_cos, mean, in_phase, quadrature;
    settle = $rtoi((1.0e-3 > 2.0 / frequency ? 1.0e-3 : 2.0 / frequency) / STEP);
    window = $rtoi($ceil(1.0e-3 * frequency) / frequency / STEP + 0.5);
    sum = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    sum_hold_sin = 0.0;
    sum_hold_cos = 0.0;
    for (int k = 0; k < settle + window; k++) begin
      @(negedge step);
      phase = 2.0 * PI * frequency * STEP * k;
      vin = vcm + amplitude * $sin(phase);
      if (k >= settle) begin
        level = hold - vcm;
        sum += level;
        sum_sin += $sin(phase);
        sum_cos += $cos(phase);
        sum_hold_sin += level * $sin(phase);
        sum_hold_cos += level * $cos(phase);
      end
    end
    mean = sum / window;
    in_phase = 2.0 * (sum_hold_sin - mean * sum_sin) / (window * amplitude);
    quadrature = 2.0 * (sum_hold_cos - mean * sum_cos) / (window * amplitude);
    $fdisplay(outputs, "%.9e %.9e %.9e", frequency, in_phase, quadrature);
  endtask

  // HELD SAMPLES
  // The ADC clock tracks for the first half of each period, and the held value is written at
  // its falling edge.
  task automatic record(input real frequency, input int settle, input int samples);
    for (int k = 0; k < settle + samples * SAMPLE_STEPS; k++) begin
      @(negedge step);
      if (noises != 0 && $fscanf(noises, "%f", vnoise) != 1) begin
        $display("bench: the noise file ends at step %0d", k);
        $fatal(1);
      end
      vin = vcm + amplitude * $sin(2.0 * PI * frequency * STEP * k);
      clock = (k % SAMPLE_STEPS) < SAMPLE_STEPS / 2;
      if (k >= settle && k % SAMPLE_STEPS == SAMPLE_STEPS / 2)
        $fdisplay(outputs, "%.9e", hold);
    end
  endtask

  // VOUT FOR THD
  // The output over the whole run, from an input that starts at vcm as the transistors' thd bench
  // starts, written every few steps over the last window.
  task automatic vout_record(input real frequency, input real stop, input real window, input int every);
    int steps, first;
    steps = $rtoi(stop / STEP + 0.5);
    first = steps - $rtoi(window / STEP + 0.5);
    for (int k = 0; k <= steps; k++) begin
      @(negedge step);
      vin = vcm + amplitude * $sin(2.0 * PI * frequency * STEP * k);
      if (k >= first && (k - first) % every == 0)
        $fdisplay(outputs, "%.9e %.12e", STEP * k, vout);
    end
  endtask

  // MISMATCH
  // A sample's copy gain errors of the two Z outputs that carry the signal (the first integrator's
  // ZP into nb and the second's ZN into na), the driver's step and the V-I conveyor's two steps with
  // their hand-overs, each zero or its default unless given.
  task automatic mismatch();
    real value;
    if ($value$plusargs("first_zp_p=%f", value)) dut.first.zp_p = 1.0 + value;
    if ($value$plusargs("first_zp_n=%f", value)) dut.first.zp_n = 1.0 + value;
    if ($value$plusargs("second_zn_p=%f", value)) dut.second.zn_p = 1.0 + value;
    if ($value$plusargs("second_zn_n=%f", value)) dut.second.zn_n = 1.0 + value;
    if ($value$plusargs("driver_step=%f", value)) dut.driver.step_error = value;
    if ($value$plusargs("converter_low_step=%f", value)) dut.converter.step_low = value;
    if ($value$plusargs("converter_high_step=%f", value)) dut.converter.step_high = value;
    if ($value$plusargs("converter_low_handover=%f", value)) dut.converter.handover_low = value;
    if ($value$plusargs("converter_high_handover=%f", value)) dut.converter.handover_high = value;
    if ($value$plusargs("converter_low_width=%f", value)) dut.converter.width_low = value;
    if ($value$plusargs("converter_high_width=%f", value)) dut.converter.width_high = value;
    if (!(dut.converter.width_low > 0.0) || !(dut.converter.width_high > 0.0)) begin
      $display("bench: the V-I conveyor's hand-over widths must be positive numbers of volts");
      $fatal(1);
    end
  endtask

  initial begin
    real frequency, stop, window;
    int settle, samples, every;

    vcm = dut.VDD / 2.0;
    vin = vcm;
    vnoise = 0.0;
    noises = 0;
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", output_file)
        || !$value$plusargs("amplitude=%f", amplitude)) begin
      $display("bench: +mode, +out and +amplitude are needed");
      $fatal(1);
    end
    if (!(amplitude > 0.0)) begin
      $display("bench: +amplitude must be a positive number of volts");
      $fatal(1);
    end
    if ($abs(SAMPLE_STEPS * STEP * SAMPLE_RATE - 1.0) > 1.0e-9) begin
      $display("bench: the step does not divide the sampling period");
      $fatal(1);
    end
    outputs = $fopen(output_file, "w");
    if (outputs == 0) begin
      $display("bench: can not write %s", output_file);
      $fatal(1);
    end

    if (mode == "sine") begin
      if (!$value$plusargs("frequencies=%s", input_file)) begin
        $display("bench: +frequencies is needed");
        $fatal(1);
      end
      inputs = $fopen(input_file, "r");
      if (inputs == 0) begin
        $display("bench: can not read %s", input_file);
        $fatal(1);
      end
      while ($fscanf(inputs, "%f", frequency) == 1)
        sine_response(frequency);
      if (!$feof(inputs)) begin
        $display("bench: unread line in %s", input_file);
        $fatal(1);
      end
    end else if (mode == "record") begin
      if (!$value$plusargs("tone=%f", frequency) || !$value$plusargs("settle=%d", settle)
          || !$value$plusargs("samples=%d", samples)) begin
        $display("bench: a record needs +tone, +settle and +samples");
        $fatal(1);
      end
      if ($value$plusargs("noise=%s", noise_file)) begin
        noises = $fopen(noise_file, "r");
        if (noises == 0) begin
          $display("bench: can not read %s", noise_file);
          $fatal(1);
        end
      end
      record(frequency, settle, samples);
    end else if (mode == "thd") begin
      if (!$value$plusargs("tone=%f", frequency) || !$value$plusargs("stop=%f", stop)
          || !$value$plusargs("window=%f", window) || !$value$plusargs("every=%d", every)) begin
        $display("bench: a thd run needs +tone, +stop, +window and +every");
        $fatal(1);
      end
      if (!(window > 0.0) || !(stop >= window) || every < 1) begin
        $display("bench: +window must be positive, +stop at least +window and +every at least one");
        $fatal(1);
      end
      mismatch();
      vout_record(frequency, stop, window, every);
    end else begin
      $display("bench: unknown mode %s", mode);
      $fatal(1);
    end

    $fclose(outputs);
    $display("bench: done");
    $finish;
  end
endmodule

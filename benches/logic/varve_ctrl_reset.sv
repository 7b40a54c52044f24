// Power-up of varve_ctrl: no output may stay unknown once the pins are driven
`timescale 1ns / 1ps

module varve_ctrl_reset;

  localparam real CHECK_NS = 200.0;

  integer unknown_outputs = 0;
  integer copies_checked = 0;
  string  sdf_file;
  bit     timed;

  initial timed = $value$plusargs("sdf=%s", sdf_file);

  function automatic integer unknown_bits(input logic [15:0] outputs);
    unknown_bits = 0;
    for (int index = 0; index < 16; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_bits++;
  endfunction

  // Every input state twice: pins driven from time zero, and pins that float
  // until 10 ns after power-up.
  for (genvar copy = 0; copy < 1024; copy++) begin : power_up
    localparam logic [8:0] STATE = copy % 512;
    localparam bit LATE = copy >= 512;

    logic [8:0] pins;
    wire  [2:0] sel;
    wire  [2:0] sel_b;
    wire        en;
    wire        en_b;
    wire        hold_low;
    wire        hold_high;
    wire  [5:0] trim_gate;

    varve_ctrl dut (
        .test_en  (pins[8]),
        .probe_sel(pins[7:6]),
        .trim     (pins[5:0]),
        .sel      (sel),
        .sel_b    (sel_b),
        .en       (en),
        .en_b     (en_b),
        .hold_low (hold_low),
        .hold_high(hold_high),
        .trim_gate(trim_gate)
    );

    initial begin
      if (timed) $sdf_annotate(sdf_file, dut);
      if (LATE) begin
        pins = 9'bx;
        #10 pins = STATE;
      end else begin
        pins = STATE;
      end
      #(CHECK_NS);
      if (unknown_bits({sel, sel_b, en, en_b, hold_low, hold_high, trim_gate}) > 0)
        $display("unknown output after power-up with pins %b%s: %b %b %b %b %b %b %b", STATE,
                 LATE ? " driven at 10 ns" : "", sel, sel_b, en, en_b, hold_low, hold_high,
                 trim_gate);
      unknown_outputs = unknown_outputs
          + unknown_bits({sel, sel_b, en, en_b, hold_low, hold_high, trim_gate});
      copies_checked++;
    end
  end

  initial begin
    #(CHECK_NS + 20.0);
    if (copies_checked != 1024) begin
      $display("only %0d of 1024 copies were checked", copies_checked);
      unknown_outputs = unknown_outputs + 16 * (1024 - copies_checked);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

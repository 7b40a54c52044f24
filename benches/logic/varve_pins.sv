// Stand-in for the analog side of varve_ctrl's pins
`timescale 1ns / 1ps

module varve_pins (
    input  logic [2:0] sel,
    input  logic [2:0] sel_b,
    input  logic       en,
    input  logic       en_b,
    input  logic       hold_low,
    input  logic       hold_high,
    input  logic [5:0] trim_gate,
    output logic [2:0] gate_on,
    output logic [1:0] keeper_on,
    output logic       follower_on,
    output logic       contention,
    output real        inp,
    output real        test_out,
    output logic       test_out_driven,
    output integer     trim_code
);

  // The levels are round values that only need to tell the sources apart.
  function automatic real probe_level(input integer probe);
    case (probe)
      0:       probe_level = 0.72;  // VREF
      1:       probe_level = 0.40;  // VCTAT
      default: probe_level = 0.58;  // VPTAT1
    endcase
  endfunction

  function automatic real keeper_level(input integer level);
    keeper_level = (level == 0) ? 0.48 : 0.61;
  endfunction

  // A transmission gate conducts while either of its devices is on, and a
  // control that is unknown counts as on, so that an x shows up as an overlap.
  always @* begin
    for (int probe = 0; probe < 3; probe++)
      gate_on[probe] = (sel[probe] !== 1'b0) || (sel_b[probe] !== 1'b1);
    keeper_on[0] = (hold_low !== 1'b0);
    keeper_on[1] = (hold_high !== 1'b0);
    follower_on  = (en === 1'b1) && (en_b === 1'b0);
  end

  // follower input: follows its one source, floats with none
  initial inp = 0.0;
  always @(gate_on or keeper_on) begin
    integer sources;
    real    level;
    sources = 0;
    level   = inp;
    for (int probe = 0; probe < 3; probe++)
      if (gate_on[probe]) begin
        sources++;
        level = probe_level(probe);
      end
    for (int side = 0; side < 2; side++)
      if (keeper_on[side]) begin
        sources++;
        level = keeper_level(side);
      end
    contention = (sources > 1);
    if (sources == 1) inp = level;
  end

  // test pin
  always @* begin
    test_out_driven = follower_on;
    test_out        = follower_on ? inp : 0.0;
  end

  // trim switches
  always @* trim_code = (^trim_gate === 1'bx) ? -1 : trim_gate;

endmodule

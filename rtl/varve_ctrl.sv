// Test-mode decode for the reference. Purely combinational: test_en and
// probe_sel give one-hot transmission-gate selects with their complements and
// the follower enable, and the trim code is buffered onto the switch gates.
// With test_en low every select and the enable are low whatever probe_sel holds,
// and probe 3 leaves the follower off so the test pin never follows an open input.
module varve_ctrl (
    input  logic       test_en,
    input  logic [1:0] probe_sel,
    input  logic [5:0] trim,
    output logic [2:0] sel,
    output logic [2:0] sel_b,
    output logic       en,
    output logic       en_b,
    output logic [5:0] trim_gate
);

  // probe decode
  always_comb begin
    sel = 3'b000;
    if (test_en) begin
      case (probe_sel)
        2'd0:    sel = 3'b001;
        2'd1:    sel = 3'b010;
        2'd2:    sel = 3'b100;
        default: sel = 3'b000;
      endcase
    end
  end

  assign sel_b = ~sel;
  assign en    = |sel;
  assign en_b  = ~en;

  assign trim_gate = trim;

endmodule

// Test-mode control for the reference: test_en and probe_sel become a request for one
// gate of the probe mux, and the trim code is buffered onto the switch gates. Each
// request runs down a chain of kit delay cells, and its select closes only at tap 3 but
// opens as soon as the request drops. The keeper of the follower input conducts only
// between tap 1 of a dropped request and tap 2 of a new one, at its high level for VPTAT1
// and its low level otherwise, so it never conducts together with a mux gate.
module varve_ctrl (
    input  logic       test_en,
    input  logic [1:0] probe_sel,
    input  logic [5:0] trim,
    output logic [2:0] sel,
    output logic [2:0] sel_b,
    output logic       en,
    output logic       en_b,
    output logic       hold_low,
    output logic       hold_high,
    output logic [5:0] trim_gate
);

  logic [2:0] request;
  logic [2:0] tap1;
  logic [2:0] tap2;
  logic [2:0] tap3;
  logic       hold;
  logic       aim_high;
  logic [3:0] aim_chain;

  // probe decode
  always_comb begin
    request = 3'b000;
    if (test_en) begin
      case (probe_sel)
        2'd0:    request = 3'b001;
        2'd1:    request = 3'b010;
        2'd2:    request = 3'b100;
        default: request = 3'b000;
      endcase
    end
  end

  // The order of the edges rests on these cells. Yosys keeps them because they
  // are kit cells, and the flow must keep them as well (instances delay_line*
  // and aim_line*). Taps 1 and 3 lie three cells from their neighbours, more
  // than 1 ns at ss, 1.4 V, 0 C, and the keeper's window between taps 1 and 2
  // is six cells long, so that the keeper can settle the follower input there.
  for (genvar probe = 0; probe < 3; probe++) begin : delay_line
    logic [12:0] chain;
    assign chain[0] = request[probe];
    for (genvar stage = 0; stage < 12; stage++) begin : link
      sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
          .A(chain[stage]),
          .X(chain[stage+1])
      );
    end
    assign tap1[probe] = chain[3];
    assign tap2[probe] = chain[9];
    assign tap3[probe] = chain[12];
  end

  // late close, early open
  assign sel   = request & tap3;
  assign sel_b = ~sel;

  // keeper window: after a dropped request has passed tap 1, before a new one reaches tap 2
  assign hold  = ~|(request & tap2) & ~|(tap1 & ~request);

  // The high level serves VPTAT1 and the low level the other probes. Either
  // one connects only once probe_sel has held its choice for a tap, so the two
  // levels are never shorted together.
  assign aim_high     = (probe_sel == 2'd2);
  assign aim_chain[0] = aim_high;
  for (genvar stage = 0; stage < 3; stage++) begin : aim_line
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
        .A(aim_chain[stage]),
        .X(aim_chain[stage+1])
    );
  end
  assign hold_high = hold & aim_high & aim_chain[3];
  assign hold_low  = hold & ~aim_high & ~aim_chain[3];

  // on with any request, off once the keeper has taken over
  assign en    = |{request, tap3};
  assign en_b  = ~en;

  assign trim_gate = trim;

endmodule

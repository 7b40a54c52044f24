// Test-mode control for the reference: test_en and probe_sel become a request for one
// gate of the probe mux, and the trim code is buffered onto the switch gates. Each
// request runs down a chain of kit delay cells, and its select closes only while the
// whole chain is high but opens as soon as the request drops. The keeper of the follower
// input conducts only while every request is low through tap 1, or high but still low
// from tap 2 on, so it never conducts together with a mux gate, even across a short gap.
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
  logic [2:0] settled;
  logic [2:0] released;
  logic [2:0] fresh;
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
  // are kit cells, and the place-and-route flow must mark them dont_touch
  // (delay_line* and aim_line*), because its buffer removal takes them out.
  //
  // Every node of a chain enters the decode, not only the taps. A gap in the
  // request then stays visible in the chain until it has left the last cell, so
  // the select cannot close again behind a gap while the keeper is let in ahead
  // of it.
  for (genvar probe = 0; probe < 3; probe++) begin : delay_line
    logic [12:0] chain;
    assign chain[0] = request[probe];
    for (genvar stage = 0; stage < 12; stage++) begin : link
      sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
          .A(chain[stage]),
          .X(chain[stage+1])
      );
    end
    assign settled[probe]  = &chain;
    assign released[probe] = ~|chain[3:0];
    assign fresh[probe]    = chain[0] & ~|chain[12:9];
    assign tap3[probe]     = chain[12];
  end

  // late close, early open
  assign sel   = settled;
  assign sel_b = ~sel;

  // keeper window: each request dropped past tap 1, or raised but short of tap 2
  assign hold  = &(released | fresh);

  // The high level serves VPTAT1 and the low level the other probes. Either
  // one connects only while its choice fills the whole aim line, so the two
  // levels are three cells apart even when probe_sel glitches.
  assign aim_high     = (probe_sel == 2'd2);
  assign aim_chain[0] = aim_high;
  for (genvar stage = 0; stage < 3; stage++) begin : aim_line
    sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
        .A(aim_chain[stage]),
        .X(aim_chain[stage+1])
    );
  end
  assign hold_high = hold & (&aim_chain);
  assign hold_low  = hold & ~|aim_chain;

  // on with any request, off once the keeper has taken over
  assign en    = |{request, tap3};
  assign en_b  = ~en;

  // A kit buffer on each trim bit keeps the switch gates off the pins and gives
  // them full logic edges. Like the delay cells, these must be kept dont_touch.
  for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : trim_buffer
    sky130_fd_sc_hd__buf_2 buffer (
        .A(trim[bit_index]),
        .X(trim_gate[bit_index])
    );
  end

endmodule

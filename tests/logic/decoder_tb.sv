`timescale 1ps / 1ps

// Known answers for the decoder

module decoder_tb;

  logic [7:0]  decision;
  logic [7:0]  inner;
  logic [7:0]  outer;
  logic        h;
  logic        g;
  logic        ovf;
  logic [10:0] code;

  // The parity of a Johnson state is that of its count.
  decoder dut (
      .decision (decision),
      .inner    (inner),
      .outer    (outer),
      .outer_odd(^outer),
      .h        (h),
      .g        (g),
      .ovf      (ovf),
      .code     (code)
  );

  // Latch decisions {L7..L0} for each fine code
  localparam logic [7:0] FINE0 = 8'b1110_0001;
  localparam logic [7:0] FINE1 = 8'b1100_0011;
  localparam logic [7:0] FINE2 = 8'b1000_0111;
  localparam logic [7:0] FINE3 = 8'b0000_1111;
  localparam logic [7:0] FINE4 = 8'b0001_1110;
  localparam logic [7:0] FINE5 = 8'b0011_1100;
  localparam logic [7:0] FINE6 = 8'b0111_1000;
  localparam logic [7:0] FINE7 = 8'b1111_0000;

  // Johnson states {q7..q0}
  localparam logic [7:0] STATE0 = 8'b0000_0000;
  localparam logic [7:0] STATE1 = 8'b0000_0001;
  localparam logic [7:0] STATE2 = 8'b0000_0011;
  localparam logic [7:0] STATE3 = 8'b0000_0111;
  localparam logic [7:0] STATE4 = 8'b0000_1111;
  localparam logic [7:0] STATE5 = 8'b0001_1111;
  localparam logic [7:0] STATE6 = 8'b0011_1111;
  localparam logic [7:0] STATE8 = 8'b1111_1111;
  localparam logic [7:0] STATE9 = 8'b1111_1110;
  localparam logic [7:0] STATE10 = 8'b1111_1100;
  localparam logic [7:0] STATE12 = 8'b1111_0000;
  localparam logic [7:0] STATE13 = 8'b1110_0000;
  localparam logic [7:0] STATE15 = 8'b1000_0000;

  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input logic [7:0] latches, input logic [7:0] inner_state,
                       input logic [7:0] outer_state, input logic half, input logic wrap,
                       input logic overflow, input int expected);
    decision = latches;
    inner = inner_state;
    outer = outer_state;
    h = half;
    g = wrap;
    ovf = overflow;
    #10;
    checks++;
    if ($isunknown(code) || code !== 11'(expected)) begin
      failures++;
      $display("FAIL %s: code %0d, expected %0d", name, code, expected);
    end else begin
      $display("ok   %s: code %0d", name, code);
    end
  endtask

  initial begin
    // Fine 0 to 3 trust the inner count, whatever h
    check("fine 3", FINE3, STATE5, STATE2, 1'b1, 1'b0, 1'b0, 299);
    check("fine 3, h ignored", FINE3, STATE5, STATE2, 1'b0, 1'b0, 1'b0, 299);
    check("fine 2", FINE2, STATE8, STATE0, 1'b0, 1'b1, 1'b0, 66);
    check("fine 0", FINE0, STATE6, STATE0, 1'b0, 1'b0, 1'b0, 48);
    check("fine 0, h past its edge", FINE0, STATE6, STATE0, 1'b1, 1'b0, 1'b0, 48);
    check("fine 1", FINE1, STATE10, STATE3, 1'b0, 1'b0, 1'b0, 465);
    check("fine 1, h past its edge", FINE1, STATE10, STATE3, 1'b1, 1'b0, 1'b0, 465);

    // Fine 4 to 7, inner count right or one ahead
    check("fine 4, parity agrees", FINE4, STATE9, STATE1, 1'b0, 1'b0, 1'b0, 204);
    check("fine 4, inner ahead", FINE4, STATE10, STATE1, 1'b0, 1'b0, 1'b0, 204);
    check("fine 5, parity agrees", FINE5, STATE12, STATE3, 1'b1, 1'b0, 1'b0, 485);
    check("fine 5, inner ahead", FINE5, STATE13, STATE3, 1'b1, 1'b0, 1'b0, 485);
    check("fine 6, parity agrees", FINE6, STATE4, STATE1, 1'b1, 1'b1, 1'b0, 166);
    check("fine 6, inner ahead", FINE6, STATE5, STATE1, 1'b1, 1'b1, 1'b0, 166);
    check("fine 7, parity agrees", FINE7, STATE1, STATE2, 1'b0, 1'b0, 1'b0, 271);
    check("fine 7, inner ahead", FINE7, STATE2, STATE2, 1'b0, 1'b0, 1'b0, 271);

    // Borrow through the outer count, and the first codes after a wrap
    check("borrow at inner 0", FINE7, STATE0, STATE1, 1'b0, 1'b1, 1'b0, 127);
    check("borrow at inner 0, fine 6", FINE6, STATE0, STATE5, 1'b0, 1'b1, 1'b0, 638);
    check("borrow at inner 0, fine 4", FINE4, STATE0, STATE2, 1'b0, 1'b0, 1'b0, 252);
    check("fine 0 after a wrap", FINE0, STATE0, STATE1, 1'b0, 1'b1, 1'b0, 128);
    check("fine 1 after a wrap, h past its edge", FINE1, STATE0, STATE4, 1'b1, 1'b0, 1'b0, 513);

    // Freeze on the wrap from outer 1 to 2 at fine 7, true code 255
    check("wrap, clean before", FINE7, STATE15, STATE1, 1'b0, 1'b0, 1'b0, 255);
    check("wrap, clean after", FINE7, STATE0, STATE2, 1'b0, 1'b0, 1'b0, 255);
    check("wrap, inner 15, outer counted", FINE7, STATE15, STATE2, 1'b0, 1'b0, 1'b0, 255);
    check("wrap, inner 0, outer not counted", FINE7, STATE0, STATE1, 1'b0, 1'b0, 1'b0, 255);

    // Freeze on the outer wrap at fine 6, true code 2046
    check("outer wrap, clean before", FINE6, STATE15, STATE15, 1'b0, 1'b0, 1'b0, 2046);
    check("outer wrap, clean after", FINE6, STATE0, STATE0, 1'b0, 1'b0, 1'b1, 2046);
    check("outer wrap, inner 15, outer counted", FINE6, STATE15, STATE0, 1'b0, 1'b0, 1'b1, 2046);
    check("outer wrap, inner 0, outer not counted", FINE6, STATE0, STATE15, 1'b0, 1'b0, 1'b0, 2046);
    check("outer wrap at fine 4, inner 0, outer counted", FINE4, STATE0, STATE0, 1'b0, 1'b0, 1'b1, 2044);

    // g that would take the outer count below 0 is ignored
    check("no outer borrow below zero", FINE3, STATE15, STATE0, 1'b0, 1'b0, 1'b0, 123);

    // Top of the range and overflow
    check("top code", FINE7, STATE15, STATE15, 1'b0, 1'b0, 1'b0, 2047);
    check("overflow", FINE3, STATE5, STATE2, 1'b1, 1'b0, 1'b1, 2047);
    check("overflow at zero counts", FINE0, STATE0, STATE0, 1'b0, 1'b0, 1'b1, 2047);

    // Stop before Start reads the preset state
    check("stop before start", FINE0, STATE0, STATE0, 1'b0, 1'b0, 1'b0, 0);
    check("no borrow below zero", FINE7, STATE0, STATE0, 1'b0, 1'b0, 1'b0, 7);

    // A mirror pair that decided alike reads as the earlier code
    check("pair 0 alike high, 7 to 0", 8'b1111_0001, STATE3, STATE0, 1'b0, 1'b0, 1'b0, 31);
    check("pair 0 alike low, 7 to 0", 8'b1110_0000, STATE3, STATE0, 1'b0, 1'b0, 1'b0, 31);
    check("pair 0 alike high, 3 to 4", 8'b0001_1111, STATE3, STATE0, 1'b1, 1'b0, 1'b0, 27);
    check("pair 0 alike low, 3 to 4", 8'b0000_1110, STATE3, STATE0, 1'b1, 1'b0, 1'b0, 27);
    check("pair 1 alike, 0 to 1", 8'b1110_0011, STATE3, STATE0, 1'b1, 1'b0, 1'b0, 24);
    check("pair 2 alike, 1 to 2", 8'b1000_0011, STATE3, STATE0, 1'b1, 1'b0, 1'b0, 25);
    check("pair 1 alike, 4 to 5", 8'b0011_1110, STATE3, STATE0, 1'b0, 1'b0, 1'b0, 28);
    check("pair 3 alike, 6 to 7", 8'b1111_1000, STATE3, STATE0, 1'b0, 1'b0, 1'b0, 30);
    check("pair 0 alike, inner ahead", 8'b1111_0001, STATE4, STATE0, 1'b0, 1'b0, 1'b0, 31);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

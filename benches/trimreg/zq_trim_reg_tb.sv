// Self-checking bench of zq_trim_reg
`timescale 1ns / 1ps

module zq_trim_reg_tb;

  localparam real HALF_NS = 50.0;  // SCLK at 10 MHz

  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       sle = 1'b0;
  logic       rstn = 1'b1;
  wire        sdo;
  wire  [3:0] ptrim;
  wire  [3:0] gtrim;

  int failures = 0;
  int checks = 0;

  zq_trim_reg dut (
      .SCLK (sclk),
      .SDI  (sdi),
      .SLE  (sle),
      .RSTN (rstn),
      .SDO  (sdo),
      .PTRIM(ptrim),
      .GTRIM(gtrim)
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic expect_words(input logic [3:0] p, input logic [3:0] g, input string when);
    checks++;
    if (ptrim !== p || gtrim !== g)
      fail($sformatf("%s: PTRIM/GTRIM = %b/%b, expected %b/%b", when, ptrim, gtrim, p, g));
  endtask

  // Shifts one frame in, PTRIM first and each word MSB first. SDI changes while SCLK is low. SDO is
  // read just before each rising edge and must not move across it. Returns the 8 bits read from SDO.
  task automatic shift_frame(input logic [3:0] p, input logic [3:0] g, input logic [3:0] held_p,
                             input logic [3:0] held_g, output logic [7:0] read);
    logic [7:0] frame;
    logic sdo_before;
    frame = {p, g};
    for (int i = 7; i >= 0; i--) begin
      sdi = frame[i];
      #(HALF_NS - 1.0);
      sdo_before = sdo;
      read[i] = sdo;
      #1.0 sclk = 1'b1;
      #1.0;
      checks++;
      if (sdo !== sdo_before)
        fail($sformatf("SDO moved on a rising SCLK edge (%b to %b)", sdo_before, sdo));
      expect_words(held_p, held_g, "while shifting");
      #(HALF_NS - 1.0) sclk = 1'b0;
      #1.0;
      expect_words(held_p, held_g, "while shifting");
    end
  endtask

  // SLE rises 60 ns after the last rising SCLK edge (10 ns after SCLK falls), stays high 30 ns.
  task automatic latch_frame;
    #9.0 sle = 1'b1;
    #30.0 sle = 1'b0;
    #11.0;
  endtask

  task automatic check_readback(input logic [7:0] read, input logic [3:0] p, input logic [3:0] g);
    checks++;
    if (read !== {p, g})
      fail($sformatf("SDO read back %b_%b, expected %b_%b", read[7:4], read[3:0], p, g));
  endtask

  logic [3:0] last_p, last_g;
  logic [7:0] read;

  // Loads one frame while reading back the previous one, and checks the latched words.
  task automatic load(input logic [3:0] p, input logic [3:0] g);
    shift_frame(p, g, last_p, last_g, read);
    check_readback(read, last_p, last_g);
    latch_frame();
    expect_words(p, g, $sformatf("after SLE for %0d/%0d", p, g));
    last_p = p;
    last_g = g;
  endtask

  initial begin
    #20 rstn = 1'b0;
    #100 rstn = 1'b1;
    #30;
    expect_words(4'd8, 4'd8, "after RSTN");
    checks++;
    if (sdo !== 1'b0) fail($sformatf("SDO = %b after RSTN, expected 0", sdo));
    // The first read-back expects the cleared shift register, while the words hold 8.
    shift_frame(4'd3, 4'd12, 4'd8, 4'd8, read);
    check_readback(read, 4'd0, 4'd0);
    latch_frame();
    expect_words(4'd3, 4'd12, "after SLE for 3/12");
    last_p = 4'd3;
    last_g = 4'd12;
    load(4'd1, 4'd14);
    for (int k = 0; k < 16; k++) load(4'(k), 4'(15 - k));
    // A last frame of zeros reads the final one back; it is not latched.
    shift_frame(4'd0, 4'd0, last_p, last_g, read);
    check_readback(read, last_p, last_g);
    #100;
    expect_words(last_p, last_g, "after a frame without SLE");
    $display("%0d checks run", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog in simulated time: the sequence above takes about 36 us.
  initial begin
    #1ms;
    $fatal(1, "watchdog: the bench did not finish within 1 ms of simulated time");
  end

endmodule

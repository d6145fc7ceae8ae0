// Reset test of zq_trim_reg
`timescale 1ns / 1ps

module zq_trim_reg_reset_tb;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sle = 1'b0;
  logic rstn = 1'b1;
  wire sdo;
  wire [3:0] ptrim;
  wire [3:0] gtrim;

  int unknowns = 0;
  int samples = 0;

  zq_trim_reg dut (
      .SCLK (sclk),
      .SDI  (sdi),
      .SLE  (sle),
      .RSTN (rstn),
      .SDO  (sdo),
      .PTRIM(ptrim),
      .GTRIM(gtrim)
  );

  task automatic sample(input string when);
    logic [8:0] outputs;
    int here;
    outputs = {sdo, ptrim, gtrim};
    here = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) here++;
    samples++;
    unknowns += here;
    if (here != 0)
      $display("UNKNOWN at %0.1f ns, %s: SDO = %b, PTRIM = %b, GTRIM = %b", $realtime, when, sdo,
               ptrim, gtrim);
  endtask

  task automatic clock(input int cycles);
    repeat (cycles) begin
      #50 sclk = 1'b1;
      #50 sclk = 1'b0;
    end
  endtask

  // RSTN low for 100 ns, sampled 1 ns and 99 ns into it, then released and sampled after the release.
  task automatic pulse_reset(input string name);
    rstn = 1'b0;
    #1 sample({name, ", RSTN low"});
    #98 sample({name, ", RSTN low"});
    #1 rstn = 1'b1;
    #1 sample({name, ", RSTN released"});
    #49 sample({name, ", RSTN released"});
  endtask

  initial begin
    // power-up: the register holds whatever it holds; RSTN goes low with SLE low
    #10 pulse_reset("power-up, SLE low");
    sle = 1'b1;
    #10 sle = 1'b0;
    #10 sample("after an SLE pulse");
    clock(8);
    sample("after eight SCLK cycles, SDI low");
    sle = 1'b1;
    #30 sle = 1'b0;
    #10 sample("after SLE");
    // RSTN with SLE high, so the latches are open while the shift register clears
    sle = 1'b1;
    #10 pulse_reset("SLE high");
    sle = 1'b0;
    #10 sample("after SLE");
    // RSTN while SCLK toggles and SDI is unknown: the reset must hold the register
    sdi = 1'bx;
    rstn = 1'b0;
    fork
      clock(4);
      begin
        #25 sample("RSTN low, SCLK toggling, SDI unknown");
        #200 sample("RSTN low, SCLK toggling, SDI unknown");
      end
    join
    sdi = 1'b0;
    #10 rstn = 1'b1;
    #10 sample("RSTN released after SCLK toggled");
    // a loaded frame, then RSTN
    sdi = 1'b1;
    clock(8);
    sle = 1'b1;
    #30 sle = 1'b0;
    #10 pulse_reset("after a frame of ones");
    $display("%0d samples of the outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "watchdog: the reset test did not finish within 1 ms of simulated time");
  end

endmodule

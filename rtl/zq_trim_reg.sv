// Trim register of the Zarquad mixer macro, serial frame as in doc/trim_register.rst.
// An 8-bit shift register takes SDI on each rising SCLK edge, PTRIM first and each word most
// significant bit first, and SDO gives its last bit, retimed on the falling SCLK edge. While SLE is
// high the latched words PTRIM and GTRIM follow the shift register, and while it is low they hold,
// so shifting never disturbs them. RSTN low clears the shift register and SDO and loads 8 into both
// latched words.
module zq_trim_reg (
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       SLE,
    input  logic       RSTN,
    output logic       SDO,
    output logic [3:0] PTRIM,
    output logic [3:0] GTRIM
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  // frame[7] is the first bit sent (P3), frame[0] the last (G0)
  logic [7:0] frame;
  logic       sdo_q;

  always_ff @(posedge SCLK or negedge RSTN) begin
    if (!RSTN) frame <= 8'd0;
    else frame <= {frame[6:0], SDI};
  end

  always_ff @(negedge SCLK or negedge RSTN) begin
    if (!RSTN) sdo_q <= 1'b0;
    else sdo_q <= frame[7];
  end

  assign SDO = sdo_q;

  always_latch begin
    if (!RSTN) begin
      PTRIM = RESET_CODE;
      GTRIM = RESET_CODE;
    end else if (SLE) begin
      PTRIM = frame[7:4];
      GTRIM = frame[3:0];
    end
  end

endmodule

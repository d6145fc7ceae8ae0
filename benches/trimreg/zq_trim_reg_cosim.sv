// Trim register as one d_cosim instance in ngspice
`timescale 1ns / 1ps

// ngspice maps the instance's nodes onto each vector most significant bit first.
module zq_trim_reg_cosim (
    input  logic [3:0] pins_in,  // SCLK SDI SLE RSTN
    output logic [8:0] pins_out  // SDO PTRIM[3:0] GTRIM[3:0]
);

  zq_trim_reg trim_register (
      .SCLK (pins_in[3]),
      .SDI  (pins_in[2]),
      .SLE  (pins_in[1]),
      .RSTN (pins_in[0]),
      .SDO  (pins_out[8]),
      .PTRIM(pins_out[7:4]),
      .GTRIM(pins_out[3:0])
  );

endmodule

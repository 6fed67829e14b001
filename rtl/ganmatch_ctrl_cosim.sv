// Vector wrapper of the control register for ngspice's d_cosim.

`timescale 1ns / 1ps

module ganmatch_ctrl_cosim (
  input  logic [3:0] pins_in,   // rstn load sdi sclk
  output logic [7:0] pins_out   // sdo dump_n path_en trim[4:0]
);

  ganmatch_ctrl ctrl (
    .sclk    (pins_in[0]),
    .sdi     (pins_in[1]),
    .load    (pins_in[2]),
    .rstn    (pins_in[3]),
    .sdo     (pins_out[7]),
    .trim    (pins_out[4:0]),
    .path_en (pins_out[5]),
    .dump_n  (pins_out[6])
  );

endmodule

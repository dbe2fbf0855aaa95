`timescale 1ns / 1ps

// one vector each way for d_cosim, since vlnggen reorders scalar ports
module cal_search_cosim (
    input  logic [9:0] din,
    output logic [8:0] dout
);
  logic [4:0] trim;
  logic inj, az, prst, done;

  cal_search u_search (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .cmp       (din[2]),
      .tpulse    (din[3]),
      .force_en  (din[4]),
      .force_code(din[9:5]),
      .trim      (trim),
      .inj       (inj),
      .az        (az),
      .prst      (prst),
      .done      (done)
  );

  assign dout = {done, prst, az, inj, trim};
endmodule

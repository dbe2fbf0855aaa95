`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,         // asynchronous to clk
    input  logic       tpulse,
    input  logic       force_en,
    input  logic [4:0] force_code,
    output logic [4:0] trim,
    output logic       inj,
    output logic       az,
    output logic       prst,
    output logic       done
);

  // cycles of the bench clock
  localparam int unsigned PRST_CYCLES = 24;
  localparam int unsigned WAIT_CYCLES = 48;
  localparam int unsigned TRIAL_CYCLES = 16;  // set 3, az 2, hold 1, inject 5, cancel 5
  localparam int unsigned NBITS = 5;
  localparam int unsigned DONE_CYC = WAIT_CYCLES + NBITS * TRIAL_CYCLES;  // 128

  localparam int unsigned P_AZ = 3;
  localparam int unsigned P_HOLD = 5;
  localparam int unsigned P_INJ = 6;
  localparam int unsigned P_DISARM = 10;
  localparam int unsigned P_CANCEL = 11;

  // force_en synchronised for the sequencer; its output override is direct
  logic fe_s1, fe_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {fe_s2, fe_s1} <= 2'b00;
    else        {fe_s2, fe_s1} <= {fe_s1, force_en};

  // edges since reset, saturating at done; a reset may release at any phase, since only the
  // counter's lowest bit moves on the first edge
  logic [7:0] cyc;
  logic [7:0] cyc_d;
  assign cyc_d = (cyc == 8'(DONE_CYC)) ? cyc : cyc + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     cyc <= '0;
    else if (fe_s2) cyc <= '0;
    else            cyc <= cyc_d;

  function automatic logic [4:0] bit_mask(input logic [2:0] t);
    return 5'b10000 >> t;
  endfunction

  // decode at the coming rising edge: phase in the low 4 bits past WAIT, trial above
  logic       d_trials;
  logic [6:0] d_off;
  logic [3:0] d_p;
  logic [2:0] d_t;
  assign d_trials = (cyc_d >= 8'(WAIT_CYCLES)) && (cyc_d < 8'(DONE_CYC));
  assign d_off    = 7'(cyc_d - 8'(WAIT_CYCLES));
  assign d_p      = d_off[3:0];
  assign d_t      = d_off[6:4];

  // decode now, for the falling-edge flops
  logic       q_trials;
  logic [3:0] q_p;
  assign q_trials = (cyc >= 8'(WAIT_CYCLES)) && (cyc < 8'(DONE_CYC));
  assign q_p      = 4'(cyc - 8'(WAIT_CYCLES));

  // hit is clocked by cmp & arm with its input tied high, so a comparator already high when arm
  // rises sets it at once; outside the window it is frozen, since the cancel step trips cmp
  logic arm;       // 0.5 us to 4.5 us into inject
  logic hit;
  logic hit_set;
  logic hit_clr;   // through wait, set, az, hold and done
  logic hit_rst_n;
  logic hit_s1, hit_s2;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) arm <= 1'b0;
    else        arm <= !fe_s2 && q_trials && (q_p >= 4'(P_INJ)) && (q_p < 4'(P_DISARM));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     hit_clr <= 1'b1;
    else if (fe_s2) hit_clr <= 1'b1;
    else            hit_clr <= !d_trials || (d_p < 4'(P_INJ));

  assign hit_set   = cmp & arm;
  assign hit_rst_n = rst_n & ~hit_clr;

  always_ff @(posedge hit_set or negedge hit_rst_n)
    if (!hit_rst_n) hit <= 1'b0;
    else            hit <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {hit_s2, hit_s1} <= 2'b00;
    else        {hit_s2, hit_s1} <= {hit_s1, hit};

  // decided bits, and the trim on the ladder
  logic [4:0] code;
  logic [4:0] trim_q;
  logic       inj_q, prst_q, done_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code   <= '0;
      trim_q <= '0;
      inj_q  <= 1'b0;
      prst_q <= 1'b1;
      done_q <= 1'b0;
    end else if (fe_s2) begin
      code   <= '0;
      trim_q <= '0;
      inj_q  <= 1'b0;
      prst_q <= 1'b1;
      done_q <= 1'b0;
    end else begin
      prst_q <= (cyc_d < 8'(PRST_CYCLES));
      inj_q  <= d_trials && (d_p >= 4'(P_INJ)) && (d_p < 4'(P_CANCEL));
      // a hit clears the bit under trial
      if (d_trials && d_p == 4'(P_CANCEL) && !hit_s2)
        code <= code | bit_mask(d_t);
      // the ladder switches only at set and at done
      if (d_trials && d_p == 4'd0)
        trim_q <= code | bit_mask(d_t);
      else if (cyc_d == 8'(DONE_CYC) && !done_q)
        trim_q <= code;
      if (cyc_d == 8'(DONE_CYC))
        done_q <= 1'b1;
    end

  // az opens half a cycle before inject (F3)
  logic az_q;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) az_q <= 1'b0;
    else        az_q <= !fe_s2 && q_trials && (q_p >= 4'(P_AZ)) && (q_p < 4'(P_HOLD));

  // outputs
  logic finished;
  assign finished = done_q | force_en;
  assign trim = force_en ? force_code : trim_q;
  assign inj  = finished ? tpulse : inj_q;
  assign az   = az_q & ~force_en;
  assign prst = prst_q & ~force_en;
  assign done = finished;

endmodule

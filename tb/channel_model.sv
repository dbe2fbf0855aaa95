`timescale 1ns / 1ps

// the pulse a x^2 exp(2 (1 - x)), x = t / tp, peaks at a; cmp is the pulse over 1 after delay_ns,
// held at az_level through auto-zero (and stale_ns into inject), tripped for cancel_ns by the
// cancel step, or tripped once trip_ns after inj when trip_ns > 0
module channel_model (
    input  logic [4:0] trim,
    input  logic       inj,
    input  logic       az,
    output logic       cmp
);
  // set by the bench between runs
  real gain_err  = 0.0;    // gain error before trim (0.13 = +13%)
  real tp_ns     = 1000.0; // peaking time (0.75 to 1.24 us over corners)
  real delay_ns  = 100.0;  // comparator delay
  real trip_ns   = 0.0;    // > 0: a trip at this time after inj rises, if over the threshold
  real stale_ns  = 0.0;    // how long after inj rises the auto-zero level persists
  logic az_level = 1'b0;   // the comparator's level during auto-zero
  real cancel_ns = 400.0;  // length of the trip that the cancel step causes

  localparam real STEP_NS = 5.0;  // time step of the pulse evaluation

  // peak over threshold at a code
  function automatic real peak(input logic [4:0] code);
    return (1.0 + gain_err) * (0.85 + 0.30 * code / 31.0);
  endfunction

  function automatic real pulse(input real a, input real t);
    real x;
    if (t <= 0.0) return 0.0;
    x = t / tp_ns;
    return a * x * x * $exp(2.0 * (1.0 - x));
  endfunction

  logic cmp_pulse = 1'b0;   // the comparator's answer to the pulse
  logic cmp_stale = 1'b0;   // auto-zero level held past az
  logic cmp_cancel = 1'b0;  // trip on the cancel step
  logic in_az = 1'b0;

  always_comb cmp = in_az ? az_level : (cmp_stale ? az_level : (cmp_pulse | cmp_cancel));

  // auto-zero level, held until stale_ns after inj rises
  always @(posedge az) begin
    in_az = 1'b1;
    cmp_stale = 1'b1;
  end
  always @(negedge az) in_az = 1'b0;

  always @(posedge inj) begin : injection
    real a, t, t0;
    t0 = $realtime;
    a = peak(trim);
    fork
      begin
        if (stale_ns > 0.0) #(stale_ns);
        cmp_stale = 1'b0;
      end
      begin
        if (trip_ns > 0.0) begin
          if (a > 1.0) begin
            #(trip_ns) cmp_pulse = 1'b1;
            #(300.0) cmp_pulse = 1'b0;
          end
        end else begin
          // until 6 tp, or inj falls
          t = 0.0;
          while (t < 6.0 * tp_ns && inj) begin
            #(STEP_NS);
            t = $realtime - t0;
            cmp_pulse = (pulse(a, t - delay_ns) > 1.0);
          end
          cmp_pulse = 1'b0;
        end
      end
    join
  end

  always @(negedge inj) begin
    cmp_cancel = 1'b1;
    #(cancel_ns) cmp_cancel = 1'b0;
  end

endmodule

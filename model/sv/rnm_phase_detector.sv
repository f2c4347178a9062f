`timescale 1ns / 1fs
// Tri-state phase-frequency detector of one oscillator.
//
// UP is set by CLK falling (the reference, at the start of the interval when fall_begin is
// high) and DN by the oscillator's wrap. Once both are set, both stay on for pfd_reset and are
// then cleared together; an edge that arrives while they are being cleared is lost. The
// outputs are the time UP and DN are on in the interval, and the same on-times weighted by
// the loop filter's decay to the end of the interval (its R C1 C2 time constant), which the
// filter needs to place each pulse exactly.
module rnm_phase_detector
  import rnm_params::*;
(
  input  logic start,
  input  logic tick,
  input  real  length,
  input  logic fall_begin,
  input  logic wrap,
  input  real  wrap_time,
  output logic up_begin,
  output logic dn_begin,
  output real  up_time,
  output real  dn_time,
  output real  up_weight,
  output real  dn_weight
);

  localparam int EVENTS = 6;
  localparam int NONE = 0;
  localparam int CLEAR = 1;
  localparam int REFERENCE = 2;
  localparam int WRAP = 3;

  logic up, dn, clearing;
  real clear_left;
  logic next_up, next_dn, next_clearing;
  real next_clear_left;
  real time_constant;

  always @(posedge start)
    time_constant = filter_r * filter_c1 * filter_c2 / (filter_c1 + filter_c2);

  // exp(-(length - b)/tau) - exp(-(length - a)/tau) for a pulse from a to b
  function automatic real weight(real a, real b, real length, real tau);
    return $exp(-(length - b) / tau) - $exp(-(length - a) / tau);
  endfunction

  // state just after the reference edge, which never waits on the wrap
  always_comb begin
    up_begin = up || (fall_begin && !clearing);
    dn_begin = dn;
    if (!clearing && up_begin && dn_begin && pfd_reset <= 0.0) begin
      up_begin = 1'b0;
      dn_begin = 1'b0;
    end
  end

  always_comb begin : events
    logic set_up, set_dn, clear, reference, pulse;
    real now, clear_at, next_event;
    int kind;
    logic finished;

    set_up = up;
    set_dn = dn;
    clear = clearing;
    clear_at = clear_left;
    reference = fall_begin;
    pulse = wrap;
    now = 0.0;
    up_time = 0.0;
    dn_time = 0.0;
    up_weight = 0.0;
    dn_weight = 0.0;
    finished = 1'b0;

    // the earliest edge next, and at a tie the clear, then the reference, then the wrap
    for (int event_index = 0; event_index < EVENTS && !finished; event_index++) begin
      kind = NONE;
      next_event = length;
      if (pulse && wrap_time <= next_event) begin
        kind = WRAP;
        next_event = wrap_time;
      end
      if (reference) begin
        kind = REFERENCE;
        next_event = 0.0;
      end
      if (clear && clear_at <= next_event) begin
        kind = CLEAR;
        next_event = clear_at;
      end
      if (kind == NONE) finished = 1'b1;

      if (set_up) begin
        up_time += next_event - now;
        up_weight += weight(now, next_event, length, time_constant);
      end
      if (set_dn) begin
        dn_time += next_event - now;
        dn_weight += weight(now, next_event, length, time_constant);
      end
      now = next_event;

      case (kind)
        CLEAR: begin
          set_up = 1'b0;
          set_dn = 1'b0;
          clear = 1'b0;
        end
        NONE: ;
        REFERENCE: begin
          reference = 1'b0;
          if (!clear) set_up = 1'b1;
        end
        default: begin
          pulse = 1'b0;
          if (!clear) set_dn = 1'b1;
        end
      endcase
      if (!finished && set_up && set_dn && !clear) begin
        clear = 1'b1;
        clear_at = now + pfd_reset;
      end
    end

    next_up = set_up;
    next_dn = set_dn;
    next_clearing = clear;
    next_clear_left = clear ? clear_at - length : 0.0;
  end

  always @(posedge start) begin
    up = 1'b0;
    dn = 1'b0;
    clearing = 1'b0;
    clear_left = 0.0;
  end

  always @(posedge tick) begin
    up <= next_up;
    dn <= next_dn;
    clearing <= next_clearing;
    clear_left <= next_clear_left;
  end

endmodule

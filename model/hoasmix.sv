// hoasmix sampling core model

package hoasmix_map;
  localparam int PATHS = 4;
  localparam int MAX_LEVELS = 32;
  localparam int MAX_POINTS = 1024;

  // Load port addresses. The follower step is 1 - exp(-2 pi follower_pole dt), which the
  // testbench works out because the model itself calls no system functions.
  localparam int POINTS = 0;
  localparam int LEVEL_COUNT = 1;
  localparam int STEP_TIME = 2;
  localparam int HOLD_C = 3;
  localparam int FOLLOWER_GAIN = 4;
  localparam int FOLLOWER_STEP = 5;
  localparam int MID_C = 8;
  localparam int START = 12;
  localparam int LEVEL = 16;
  localparam int HOLD_KERNEL = 64;
  localparam int KERNEL = HOLD_KERNEL + PATHS * MAX_POINTS;
  localparam int QUADRATURE = KERNEL + PATHS * MAX_LEVELS * MAX_POINTS;

  // Paths A to D in order. A and D take rfp, A and C feed hp.
  localparam bit [PATHS-1:0] FROM_P = 4'b1001;
  localparam bit [PATHS-1:0] INTO_P = 4'b0101;

  function automatic int hold_offset(int path, int column);
    return path * MAX_POINTS + column;
  endfunction

  function automatic int pin_offset(int path, int level, int column);
    return (path * MAX_LEVELS + level) * MAX_POINTS + column;
  endfunction
endpackage

module hoasmix
  import hoasmix_map::*;
(
  input  logic clk,
  input  logic clear,
  input  logic load_enable,
  input  int   load_address,
  input  real  load_value,
  input  real  pin_p,
  input  real  pin_m,
  input  real  pin_p_quadrature,
  input  real  pin_m_quadrature,
  output real  hold_p,
  output real  hold_m,
  output real  out_p,
  output real  out_m
);

  int  points;
  int  level_count;
  int  column;
  real step_time;
  real hold_c;
  real follower_gain;
  real follower_step;
  real mid_c [PATHS];
  int  start [PATHS];
  real level [MAX_LEVELS];
  real hold_kernel [PATHS * MAX_POINTS];
  real kernel [PATHS * MAX_LEVELS * MAX_POINTS];
  real quadrature [PATHS * MAX_LEVELS * MAX_POINTS];

  function automatic void pin_kernels(input int path, input int at, input real square,
                                      output real in_phase, output real delayed);
    int  base;
    int  low;
    int  top;
    real envelope;
    real next;
    real fraction;

    // clamp at the end levels
    base = pin_offset(path, 0, at);
    top = base + (level_count - 1) * MAX_POINTS;
    if (square <= level[0] * level[0]) begin
      in_phase = kernel[base];
      delayed = quadrature[base];
      return;
    end
    if (square >= level[level_count - 1] * level[level_count - 1]) begin
      in_phase = kernel[top];
      delayed = quadrature[top];
      return;
    end

    // find the level segment
    low = 0;
    for (int index = 1; index < MAX_LEVELS - 1; index++)
      if (index < level_count - 1 && square >= level[index] * level[index])
        low = index;

    // Take the envelope by Newton steps down from the upper level of its segment, because the
    // model calls no system functions. The steps stop once they no longer fall.
    envelope = level[low + 1];
    for (int count = 0; count < 64; count++) begin
      next = 0.5 * (envelope + square / envelope);
      if (!(next < envelope))
        break;
      envelope = next;
    end

    // interpolate both kernels
    fraction = (envelope - level[low]) / (level[low + 1] - level[low]);
    in_phase = (1.0 - fraction) * kernel[base + low * MAX_POINTS]
               + fraction * kernel[base + (low + 1) * MAX_POINTS];
    delayed = (1.0 - fraction) * quadrature[base + low * MAX_POINTS]
              + fraction * quadrature[base + (low + 1) * MAX_POINTS];
  endfunction

  always_ff @(posedge clk) begin : step
    real pin [PATHS];
    real pin_delayed [PATHS];
    real held [PATHS];
    real shared_p, shared_m;
    real current_p, current_m;
    real in_phase, delayed, current, share, next_p, next_m;

    if (load_enable) begin
      if (load_address >= QUADRATURE)
        quadrature[load_address - QUADRATURE] <= load_value;
      else if (load_address >= KERNEL)
        kernel[load_address - KERNEL] <= load_value;
      else if (load_address >= HOLD_KERNEL)
        hold_kernel[load_address - HOLD_KERNEL] <= load_value;
      else if (load_address >= LEVEL)
        level[load_address - LEVEL] <= load_value;
      else if (load_address >= START)
        start[load_address - START] <= int'(load_value);
      else if (load_address >= MID_C)
        mid_c[load_address - MID_C] <= load_value;
      else
        case (load_address)
          POINTS:        points <= int'(load_value);
          LEVEL_COUNT:   level_count <= int'(load_value);
          STEP_TIME:     step_time <= load_value;
          HOLD_C:        hold_c <= load_value;
          FOLLOWER_GAIN: follower_gain <= load_value;
          FOLLOWER_STEP: follower_step <= load_value;
          default: ;
        endcase
    end else if (clear) begin
      column <= 0;
      hold_p <= 0.0;
      hold_m <= 0.0;
      out_p <= 0.0;
      out_m <= 0.0;
    end else begin
      for (int path = 0; path < PATHS; path++) begin
        pin[path] = FROM_P[path] ? pin_p : pin_m;
        pin_delayed[path] = FROM_P[path] ? pin_p_quadrature : pin_m_quadrature;
        held[path] = INTO_P[path] ? hold_p : hold_m;
      end

      // share middle nodes at window opening
      shared_p = hold_p;
      shared_m = hold_m;
      for (int path = 0; path < PATHS; path++)
        if (column == start[path]) begin
          share = mid_c[path] / (hold_c + mid_c[path]) * (pin[path] - held[path]);
          if (INTO_P[path])
            shared_p += share;
          else
            shared_m += share;
        end

      // conduct through each path
      current_p = 0.0;
      current_m = 0.0;
      for (int path = 0; path < PATHS; path++) begin
        pin_kernels(path, column, pin[path] * pin[path] + pin_delayed[path] * pin_delayed[path],
                    in_phase, delayed);
        current = in_phase * pin[path] + delayed * pin_delayed[path]
                  - hold_kernel[hold_offset(path, column)] * (INTO_P[path] ? shared_p : shared_m);
        if (INTO_P[path])
          current_p += current;
        else
          current_m += current;
      end

      // update holds and followers
      next_p = shared_p + step_time * current_p / hold_c;
      next_m = shared_m + step_time * current_m / hold_c;
      hold_p <= next_p;
      hold_m <= next_m;
      out_p <= out_p + follower_step * (follower_gain * next_p - out_p);
      out_m <= out_m + follower_step * (follower_gain * next_m - out_m);
      column <= column + 1 == points ? 0 : column + 1;
    end
  end

endmodule

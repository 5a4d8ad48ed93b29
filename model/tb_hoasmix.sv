// hoasmix model testbench

module tb_hoasmix;
  import hoasmix_map::*;

  localparam real PI = 3.14159265358979323846;

  logic clk = 0;
  logic clear = 0;
  logic load_enable = 0;
  int   load_address = 0;
  real  load_value = 0.0;
  real  pin_p = 0.0;
  real  pin_m = 0.0;
  real  pin_p_quadrature = 0.0;
  real  pin_m_quadrature = 0.0;
  real  hold_p, hold_m, out_p, out_m;

  int  points;
  int  level_count;
  real follower_pole;
  real quadrature_delay;

  hoasmix dut (.*);

  task automatic tick();
    #1 clk = 1;
    #1 clk = 0;
  endtask

  task automatic write(int address, real value);
    load_enable = 1;
    load_address = address;
    load_value = value;
    tick();
    load_enable = 0;
  endtask

  function automatic real number(int handle, string name, string what);
    real value;
    if ($fscanf(handle, "%e", value) != 1)
      $fatal(1, "%s: cannot read %s", name, what);
    return value;
  endfunction

  function automatic int whole(int handle, string name, string what);
    int value;
    if ($fscanf(handle, "%d", value) != 1)
      $fatal(1, "%s: cannot read %s", name, what);
    return value;
  endfunction

  task automatic load_table(string name);
    int  handle;
    real value;
    int  start;

    handle = $fopen(name, "r");
    if (handle == 0)
      $fatal(1, "%s: cannot open the model table", name);

    // read sizes
    points = whole(handle, name, "points");
    level_count = whole(handle, name, "level count");
    if (points < 2 || points > MAX_POINTS)
      $fatal(1, "%s: %0d points, the model holds 2 to %0d", name, points, MAX_POINTS);
    if (level_count < 2 || level_count > MAX_LEVELS)
      $fatal(1, "%s: %0d levels, the model holds 2 to %0d", name, level_count, MAX_LEVELS);
    write(POINTS, points);
    write(LEVEL_COUNT, level_count);

    // write scalars
    write(HOLD_C, number(handle, name, "hold_c"));
    write(FOLLOWER_GAIN, number(handle, name, "follower_gain"));
    follower_pole = number(handle, name, "follower_pole");
    quadrature_delay = number(handle, name, "quadrature_delay");

    // write path values
    for (int path = 0; path < PATHS; path++)
      write(MID_C + path, number(handle, name, "mid_c"));
    for (int path = 0; path < PATHS; path++) begin
      start = whole(handle, name, "start");
      if (start < 0 || start >= points)
        $fatal(1, "%s: start column %0d outside 0 to %0d", name, start, points - 1);
      write(START + path, start);
    end

    // write levels and kernels
    for (int index = 0; index < level_count; index++)
      write(LEVEL + index, number(handle, name, "level"));
    for (int path = 0; path < PATHS; path++)
      for (int column = 0; column < points; column++)
        write(HOLD_KERNEL + hold_offset(path, column), number(handle, name, "hold kernel"));
    for (int path = 0; path < PATHS; path++)
      for (int index = 0; index < level_count; index++)
        for (int column = 0; column < points; column++)
          write(KERNEL + pin_offset(path, index, column), number(handle, name, "kernel"));
    for (int path = 0; path < PATHS; path++)
      for (int index = 0; index < level_count; index++)
        for (int column = 0; column < points; column++)
          write(QUADRATURE + pin_offset(path, index, column), number(handle, name, "quadrature"));

    if ($fscanf(handle, "%e", value) != -1)
      $fatal(1, "%s: values left after the last quadrature kernel", name);
    $fclose(handle);
  endtask

  task automatic run(string record, real vref, real rf, real phase_deg, real h_mag, real h_deg,
                     real lo_period, longint steps, longint decimate);
    int  handle;
    real dt, t, angle, reference, difference, peak;
    real amplitude, shift;
    longint rows;

    dt = lo_period / points;
    write(STEP_TIME, dt);
    write(FOLLOWER_STEP, 1.0 - $exp(-2.0 * PI * follower_pole * dt));
    clear = 1;
    tick();
    clear = 0;

    handle = $fopen(record, "w");
    if (handle == 0)
      $fatal(1, "%s: cannot open the record", record);
    $fwrite(handle, "time v(ifp) v(ifm) v(refp) v(refm) v(hp) v(hm)\n");

    amplitude = h_mag * vref / 2.0;
    shift = h_deg * PI / 180.0;
    peak = 0.0;
    rows = 0;
    for (longint count = 0; count <= steps; count++) begin
      t = count * dt;
      angle = 2.0 * PI * rf * t + phase_deg * PI / 180.0;
      reference = vref / 2.0 * $sin(angle);
      pin_p = amplitude * $sin(angle + shift);
      pin_m = -pin_p;

      // drive the quadrature inputs with the same pins a quadrature delay earlier
      pin_p_quadrature = amplitude * $sin(angle - 2.0 * PI * rf * quadrature_delay + shift);
      pin_m_quadrature = -pin_p_quadrature;

      // write row of the state after count steps
      if (count % decimate == 0) begin
        $fwrite(handle, "%.12e %.12e %.12e %.12e %.12e %.12e %.12e\n",
                t, out_p, out_m, reference, -reference, hold_p, hold_m);
        rows++;
      end
      difference = out_p - out_m;
      if (difference < 0.0)
        difference = -difference;
      if (difference > peak)
        peak = difference;

      if (count < steps)
        tick();
    end
    $fclose(handle);
    $display("record %s: %0d rows, peak IF %.6e V", record, rows, peak);
  endtask

  initial begin
    string table_name, jobs_name, record;
    int  jobs, line, count;
    real vref, rf, phase_deg, h_mag, h_deg, lo_period;
    longint steps;
    longint decimate;

    if (!$value$plusargs("table=%s", table_name) || !$value$plusargs("jobs=%s", jobs_name))
      $fatal(1, "give +table=FILE and +jobs=FILE");
    load_table(table_name);

    jobs = $fopen(jobs_name, "r");
    if (jobs == 0)
      $fatal(1, "%s: cannot open the job list", jobs_name);

    // run each job line
    line = 0;
    forever begin
      count = $fscanf(jobs, "%s %e %e %e %e %e %e %d %d", record, vref, rf, phase_deg, h_mag,
                      h_deg, lo_period, steps, decimate);
      if (count == -1)
        break;
      line++;
      if (count != 9)
        $fatal(1, "%s: job %0d has %0d of 9 fields", jobs_name, line, count);
      if (!(lo_period > 0.0) || steps < 1 || decimate < 1)
        $fatal(1, "%s: job %0d needs a positive LO period, steps and decimation", jobs_name, line);
      run(record, vref, rf, phase_deg, h_mag, h_deg, lo_period, steps, decimate);
    end
    $fclose(jobs);
    if (line == 0)
      $fatal(1, "%s: no jobs", jobs_name);
    $finish;
  end

endmodule

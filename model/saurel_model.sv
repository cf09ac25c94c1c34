module saurel_model #(
  parameter string PARAMS = "model/params_tt.txt"
) (
  input logic clk,
  input logic [3:0] wa,
  input logic we,
  input logic [15:0] d,
  input logic [3:0] ra,
  input logic re,
  input logic [4:0] trim,
  output logic [15:0] q
);

  timeunit 1ns;
  timeprecision 1fs;

  localparam int ROWS = 16;
  localparam int COLUMNS = 16;
  localparam int CODES = 32;
  localparam real MAX_STEP = 20e-12;
  localparam int SOURCE_STEPS = 4;
  localparam string REQUIRED = "vdd c_rbl c_refl v_precharge end_kick refl_offset rwl_rise read_delay read_end sae_rise q_delay write_one write_zero hold_one hold_zero read_vrs read_sn read_rbl read_current vrs_rest gate_rest source_vrs source_gate source_current gate_current c_vrs c_gate r_zero c_decap tap_ratio vref_tau latch_offset";

  // file parameters, SI units
  real vdd, c_rbl, c_refl, v_precharge, end_kick, refl_offset;
  real rwl_rise, read_delay, read_end, sae_rise, q_delay;
  real write_one, write_zero, vref_tau;
  real hold_one_time[], hold_one_level[], hold_zero_time[], hold_zero_level[];
  real read_vrs[], read_sn[], read_rbl[], read_current[], leak_current[];
  real vrs_rest, gate_rest, c_vrs, c_gate, r_zero, c_decap;
  real source_vrs[], source_gate[], source_current[], gate_current[];
  real drive[];
  real tap_ratio[], latch_offset[];
  real cell_gain[], cell_shift[];

  // analog state, volts. sn is brought up to date at every release and write, and rbl and refl keep their
  // strobe values until the next release, where benches read them
  real sn [0:ROWS-1][0:COLUMNS-1];
  real rbl [0:COLUMNS-1];
  real refl [0:COLUMNS-1];
  real vref;
  real sensed [0:COLUMNS-1];

  // read source: vrs, the sink's gate and the decoupling node, at rest before every read
  real vrs, gate, decap;
  real vrs_at;

  // cell contents and write windows
  bit stored [0:ROWS-1][0:COLUMNS-1];
  real closed_at [0:ROWS-1];
  int open_row = -1;

  // latched inputs
  logic [3:0] write_row, read_row;
  logic write_enable, read_enable;
  logic [15:0] write_data;

  // read and strobe timing, in ns
  logic [ROWS-1:0] rwl = '0;
  real read_edge, end_at, strobe_at;
  real vref_released;
  logic [15:0] decision;
  event strobe, latched;

  // vref settling
  real vref_from, vref_to, vref_since;
  bit vref_started;

  bit loaded, trace;

  initial q = 'x;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // interpolation

  // grids of evenly spaced levels, which every generated file has, are placed without a search, as icarus
  // copies an array passed to a function at every call
  localparam int SN = 0, RBL = 1, VRS = 2, SOURCE_VRS = 3, SOURCE_GATE = 4;
  real grid_start [0:4], grid_step [0:4];
  int grid_last [0:4];
  bit grid_even [0:4];

  function automatic real place(input real x, input int which);
    real p;
    if (!grid_even[which]) begin
      if (which == SN) return position(x, read_sn);
      if (which == RBL) return position(x, read_rbl);
      if (which == VRS) return position(x, read_vrs);
      if (which == SOURCE_VRS) return position(x, source_vrs);
      return position(x, source_gate);
    end
    p = (x - grid_start[which]) / grid_step[which];
    if (p <= 0.0) return 0.0;
    if (p >= grid_last[which]) return grid_last[which];
    return p;
  endfunction

  task automatic measure_grid(input int which, input real grid[]);
    int last;
    last = grid.size() - 1;
    grid_start[which] = grid[0];
    grid_last[which] = last;
    grid_step[which] = last > 0 ? (grid[last] - grid[0]) / last : 1.0;
    grid_even[which] = 1;
    for (int i = 1; i <= last; i++)
      if ((grid[i] - grid[i - 1] - grid_step[which]) > 1e-9 * grid_step[which]
          || (grid[i] - grid[i - 1] - grid_step[which]) < -1e-9 * grid_step[which]) grid_even[which] = 0;
  endtask

  // fractional index of x on an ascending grid, clamped to the grid's ends
  function automatic real position(input real x, input real grid[]);
    int i;
    int last;
    last = grid.size() - 1;
    if (x <= grid[0]) return 0.0;
    if (x >= grid[last]) return last;
    i = 0;
    while (x >= grid[i + 1]) i++;
    return i + (x - grid[i]) / (grid[i + 1] - grid[i]);
  endfunction

  function automatic real lookup(input real x, input real grid[], input real values[]);
    real p;
    int i;
    p = position(x, grid);
    i = $rtoi(p);
    if (i == grid.size() - 1) return values[i];
    return values[i] + (p - i) * (values[i + 1] - values[i]);
  endfunction

  // bilinear in vrs and the sink's gate, on the source's grids: the devices' current into vrs and into the gate
  task automatic source_currents(output real into_vrs, output real into_gate);
    real p, r;
    int i, j, i1, j1, m;
    m = source_gate.size();
    p = place(vrs, SOURCE_VRS);
    r = place(gate, SOURCE_GATE);
    i = $rtoi(p);
    j = $rtoi(r);
    i1 = i < source_vrs.size() - 1 ? i + 1 : i;
    j1 = j < m - 1 ? j + 1 : j;
    into_vrs = (1.0 - (p - i)) * ((1.0 - (r - j)) * source_current[i * m + j] + (r - j) * source_current[i * m + j1])
             + (p - i) * ((1.0 - (r - j)) * source_current[i1 * m + j] + (r - j) * source_current[i1 * m + j1]);
    into_gate = (1.0 - (p - i)) * ((1.0 - (r - j)) * gate_current[i * m + j] + (r - j) * gate_current[i * m + j1])
              + (p - i) * ((1.0 - (r - j)) * gate_current[i1 * m + j] + (r - j) * gate_current[i1 * m + j1]);
  endtask

  function automatic real held_level(input bit one, input real since);
    if (one) return lookup(since, hold_one_time, hold_one_level);
    return lookup(since, hold_zero_time, hold_zero_level);
  endfunction

  function automatic real vref_at(input real t);
    return vref_to + (vref_from - vref_to) * $exp(-(t - vref_since) / vref_tau);
  endfunction

  // storage nodes

  task automatic update_storage();
    for (int row = 0; row < ROWS; row++)
      for (int column = 0; column < COLUMNS; column++)
        if (row == open_row)
          sn[row][column] = stored[row][column] ? write_one : write_zero;
        else
          sn[row][column] = held_level(stored[row][column], now() - closed_at[row]);
  endtask

  // read integration

  // the bitline current of every column on the read_vrs and read_rbl grids, the selected cell's and the
  // leakage of the others, set up once a read. the leak table is that of the 15 cells beside a selected one
  task automatic tabulate_drive();
    int m, n, index, i, i1, below, above;
    real cells, gain, shift, p, leak;
    m = read_rbl.size();
    n = read_vrs.size();
    cells = rwl != '0 ? ROWS - 1.0 : ROWS;
    for (int column = 0; column < COLUMNS; column++) begin
      // a cell's own spread: its read current scaled, and its storage node shifted as its read device sees it
      index = read_row * COLUMNS + column;
      gain = cell_gain.size() > 0 ? cell_gain[index] : 1.0;
      shift = cell_shift.size() > 0 ? cell_shift[index] : 0.0;
      p = place(sensed[column] - shift, SN);
      i = $rtoi(p);
      i1 = i < read_sn.size() - 1 ? i + 1 : i;
      for (int k = 0; k < n; k++)
        for (int j = 0; j < m; j++) begin
          below = (k * read_sn.size() + i) * m + j;
          above = (k * read_sn.size() + i1) * m + j;
          leak = leak_current.size() > 0 ? leak_current[j] * cells / (ROWS - 1.0) : 0.0;
          drive[(column * n + k) * m + j] = leak + (rwl != '0
              ? gain * ((1.0 - (p - i)) * read_current[below] + (p - i) * read_current[above]) : 0.0);
        end
    end
  endtask

  // reads the module's arrays in place, as icarus copies an array passed to a function. vrs_at is vrs's
  // fractional index on read_vrs for the step
  function automatic real bitline_current(input int column, input real bitline);
    int m, n, j, j1, k, k1;
    real r, base, next;
    m = read_rbl.size();
    n = read_vrs.size();
    r = place(bitline, RBL);
    j = $rtoi(r);
    j1 = j < m - 1 ? j + 1 : j;
    k = $rtoi(vrs_at);
    k1 = k < n - 1 ? k + 1 : k;
    base = drive[(column * n + k) * m + j] + (r - j) * (drive[(column * n + k) * m + j1] - drive[(column * n + k) * m + j]);
    next = drive[(column * n + k1) * m + j] + (r - j) * (drive[(column * n + k1) * m + j1] - drive[(column * n + k1) * m + j]);
    return base + (vrs_at - k) * (next - base);
  endfunction

  // the read source's three nodes by forward euler, in SOURCE_STEPS steps of `dt`, with `current` flowing
  // in from the bitlines:
  //   c_gate dgate/dt = gate_current(vrs, gate)
  //   c_vrs dvrs/dt = current + source_current(vrs, gate) - (vrs - decap) / r_zero
  //   c_decap ddecap/dt = (vrs - decap) / r_zero
  task automatic advance_source(input real current, input real dt);
    real h, into_vrs, into_gate, through;
    h = dt / SOURCE_STEPS;
    repeat (SOURCE_STEPS) begin
      source_currents(into_vrs, into_gate);
      through = (vrs - decap) / r_zero;
      vrs += (current + into_vrs - through) * h / c_vrs;
      gate += into_gate * h / c_gate;
      decap += through * h / c_decap;
    end
  endtask

  // forward euler on c_rbl up to `stop` (ns), the last step cut to land on it. every bitline's current flows
  // into vrs
  task automatic integrate(input real stop);
    real step, started, dt, current, drawn;
    forever begin
      step = MAX_STEP * 1e9;
      if (stop - $realtime < step) step = stop - $realtime;
      if (step < 1e-6) break;
      started = $realtime;
      #(step);
      dt = ($realtime - started) * 1e-9;
      vrs_at = place(vrs, VRS);
      current = 0.0;
      for (int column = 0; column < COLUMNS; column++) begin
        drawn = bitline_current(column, rbl[column]);
        rbl[column] -= drawn * dt / c_rbl;
        current += drawn;
      end
      advance_source(current, dt);
    end
  endtask

  // the cell's current until the read ends, where the wordline's fall steps rbl by end_kick, then the
  // leakage of all 16 cells until the strobe
  task automatic develop();
    tabulate_drive();
    integrate(end_at);
    rwl = '0;
    foreach (rbl[column]) rbl[column] += end_kick;
    tabulate_drive();
    integrate(strobe_at);
  endtask

  // write port

  always @(negedge clk) if (loaded) begin
    write_row = wa;
    write_enable = we;
    write_data = d;
    if (write_enable === 1'b1) begin
      open_row = write_row;
      for (int column = 0; column < COLUMNS; column++) begin
        stored[open_row][column] = write_data[column] === 1'b1;
        sn[open_row][column] = stored[open_row][column] ? write_one : write_zero;
      end
    end
  end

  // read port

  // the read starts read_delay and ends read_end after the wordline's half-swing rise, and the strobe comes
  // sae_rise after that rise, whatever the clock's high time. read_delay may be negative
  always @(posedge clk) if (loaded) begin
    if (open_row >= 0) closed_at[open_row] = now();
    open_row = -1;
    read_row = ra;
    read_enable = re;
    read_edge = $realtime;
    end_at = read_edge + (rwl_rise + read_end) * 1e9;
    strobe_at = read_edge + (rwl_rise + sae_rise) * 1e9;

    #((rwl_rise + read_delay) * 1e9);
    update_storage();
    vrs = vrs_rest;
    gate = gate_rest;
    decap = vrs_rest;
    vref = vref_at(now());
    vref_released = vref;
    for (int column = 0; column < COLUMNS; column++) begin
      rbl[column] = v_precharge;
      refl[column] = vref;
      sensed[column] = read_enable === 1'b1 ? sn[read_row][column] : 0.0;
    end
    rwl = read_enable === 1'b1 ? 16'b1 << read_row : '0;

    // without a read the bitlines only leak, and nothing samples them before the next release
    if (read_enable === 1'b1) develop();
    else #(strobe_at - $realtime);

    // strobe and output latch
    vref = vref_at(now());
    for (int column = 0; column < COLUMNS; column++) begin
      refl[column] = vref_released + refl_offset;
      decision[column] = rbl[column] < refl[column] + latch_offset[column];
    end
    -> strobe;
    if (trace)
      $display("saurel_model %0.3f ns: row %0d read %b, rbl0 %.4f refl0 %.4f vref %.4f, q %h",
               $realtime, read_row, read_enable, rbl[0], refl[0], vref, decision);

    #(q_delay * 1e9);
    q = decision;
    -> latched;
  end

  // reference

  // the first known code is taken as settled, as at the operating point
  always @(trim or posedge loaded) if (loaded && !$isunknown(trim)) begin
    vref_from = vref_started ? vref_at(now()) : tap_ratio[trim] * vdd;
    vref_to = tap_ratio[trim] * vdd;
    vref_since = now();
    vref_started = 1;
    vref = vref_at(now());
  end

  // parameter file

  string words[$];
  string seen[$];
  real numbers[$];

  function automatic bit is_number(input string text);
    real value;
    string rest;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "0" && text[i] <= "9" || text[i] == "+" || text[i] == "-" || text[i] == "."
            || text[i] == "e" || text[i] == "E")) return 0;
    return $sscanf(text, "%f%s", value, rest) == 1;
  endfunction

  function automatic bit is_curve(input string key);
    return key == "hold_one" || key == "hold_zero";
  endfunction

  function automatic bit is_grid(input string key);
    return key == "read_vrs" || key == "read_sn" || key == "read_rbl" || key == "source_vrs" || key == "source_gate";
  endfunction

  function automatic bit is_table(input string key);
    return key == "read_current" || key == "source_current" || key == "gate_current";
  endfunction

  function automatic bit has(input string key);
    foreach (seen[i]) if (seen[i] == key) return 1;
    return 0;
  endfunction

  task automatic split(input string text);
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && text[i] == "#") begin
        if (start >= 0) words.push_back(text.substr(start, i - 1));
        return;
      end
      if (i == text.len() || text[i] == " " || text[i] == "\t" || text[i] == "\n" || text[i] == "\015") begin
        if (start >= 0) words.push_back(text.substr(start, i - 1));
        start = -1;
      end
      else if (start < 0) start = i;
    end
  endtask

  task automatic fail(input string path, input int line, input string message);
    $fatal(1, "saurel_model: %s:%0d: %s", path, line, message);
  endtask

  task automatic load(input string path);
    int fd, line, count, given, table_line, leak_line, source_line, gate_line;
    string text, key;
    real values[];
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "saurel_model: cannot open %s", path);
    line = 0;
    while ($fgets(text, fd)) begin
      line++;
      split(text);
      if (words.size() == 0) continue;
      key = words.pop_front();
      if (has(key)) fail(path, line, {key, " is given twice"});
      seen.push_back(key);

      numbers.delete();
      foreach (words[i]) begin
        if (!is_number(words[i])) fail(path, line, {"'", words[i], "' is not a number"});
        void'($sscanf(words[i], "%f", value));
        numbers.push_back(value);
      end
      if (numbers.size() == 0) fail(path, line, {key, " has no value"});

      // counted lists lose their count here
      count = -1;
      if (is_curve(key) || is_grid(key) || key == "leak_current" || key == "tap_ratio"
          || key == "latch_offset" || key == "cell_gain" || key == "cell_shift") begin
        count = $rtoi(numbers[0]);
        if (count < 1 || count != numbers[0]) fail(path, line, {key, " must start with its count"});
        void'(numbers.pop_front());
        given = numbers.size();
        if (given != (is_curve(key) ? 2 * count : count))
          fail(path, line, $sformatf("%s gives %0d values for a count of %0d", key, given, count));
      end
      else if (!is_table(key) && numbers.size() != 1)
        fail(path, line, {key, " takes one value"});

      values = new[numbers.size()];
      foreach (numbers[i]) values[i] = numbers[i];

      // icarus compares strings in a case statement as empty vectors, so the keys are tested in turn
      if (key == "vdd") vdd = values[0];
      else if (key == "c_rbl") c_rbl = values[0];
      else if (key == "c_refl") c_refl = values[0];
      else if (key == "v_precharge") v_precharge = values[0];
      else if (key == "end_kick") end_kick = values[0];
      else if (key == "refl_offset") refl_offset = values[0];
      else if (key == "rwl_rise") rwl_rise = values[0];
      else if (key == "read_delay") read_delay = values[0];
      else if (key == "read_end") read_end = values[0];
      else if (key == "sae_rise") sae_rise = values[0];
      else if (key == "q_delay") q_delay = values[0];
      else if (key == "write_one") write_one = values[0];
      else if (key == "write_zero") write_zero = values[0];
      else if (key == "vref_tau") vref_tau = values[0];
      else if (key == "vrs_rest") vrs_rest = values[0];
      else if (key == "gate_rest") gate_rest = values[0];
      else if (key == "c_vrs") c_vrs = values[0];
      else if (key == "c_gate") c_gate = values[0];
      else if (key == "r_zero") r_zero = values[0];
      else if (key == "c_decap") c_decap = values[0];
      else if (is_curve(key)) begin
        real times[], levels[];
        times = new[count];
        levels = new[count];
        for (int i = 0; i < count; i++) begin
          times[i] = values[2 * i];
          levels[i] = values[2 * i + 1];
          if (i > 0 && times[i] <= times[i - 1]) fail(path, line, {key, " times must rise"});
        end
        if (key == "hold_one") begin
          hold_one_time = times;
          hold_one_level = levels;
        end
        else begin
          hold_zero_time = times;
          hold_zero_level = levels;
        end
      end
      else if (is_grid(key)) begin
        for (int i = 1; i < count; i++)
          if (values[i] <= values[i - 1]) fail(path, line, {key, " must rise"});
        if (key == "read_vrs") read_vrs = values;
        else if (key == "read_sn") read_sn = values;
        else if (key == "read_rbl") read_rbl = values;
        else if (key == "source_vrs") source_vrs = values;
        else source_gate = values;
      end
      else if (key == "read_current") begin
        read_current = values;
        table_line = line;
      end
      else if (key == "source_current") begin
        source_current = values;
        source_line = line;
      end
      else if (key == "gate_current") begin
        gate_current = values;
        gate_line = line;
      end
      else if (key == "leak_current") begin
        leak_current = values;
        leak_line = line;
      end
      else if (key == "tap_ratio") begin
        if (count != CODES) fail(path, line, $sformatf("tap_ratio needs %0d codes", CODES));
        tap_ratio = values;
      end
      else if (key == "latch_offset") begin
        if (count != COLUMNS) fail(path, line, $sformatf("latch_offset needs %0d columns", COLUMNS));
        latch_offset = values;
      end
      else if (key == "cell_gain" || key == "cell_shift") begin
        if (count != ROWS * COLUMNS)
          fail(path, line, $sformatf("%s needs %0d cells, row by row", key, ROWS * COLUMNS));
        if (key == "cell_gain") cell_gain = values;
        else cell_shift = values;
      end
      else fail(path, line, {"unknown parameter ", key});
    end
    $fclose(fd);

    split(REQUIRED);
    foreach (words[i])
      if (!has(words[i])) fail(path, line, {"the file ends without ", words[i]});
    given = read_current.size();
    if (given != read_vrs.size() * read_sn.size() * read_rbl.size())
      fail(path, table_line, $sformatf("read_current has %0d values, not %0d by %0d by %0d", given, read_vrs.size(),
                                       read_sn.size(), read_rbl.size()));
    if (source_current.size() != source_vrs.size() * source_gate.size())
      fail(path, source_line, $sformatf("source_current has %0d values, not %0d by %0d", source_current.size(),
                                        source_vrs.size(), source_gate.size()));
    if (gate_current.size() != source_vrs.size() * source_gate.size())
      fail(path, gate_line, $sformatf("gate_current has %0d values, not %0d by %0d", gate_current.size(),
                                      source_vrs.size(), source_gate.size()));
    if (c_vrs <= 0.0 || c_gate <= 0.0 || r_zero <= 0.0 || c_decap <= 0.0)
      fail(path, line, "the read source's capacitances and resistor must be positive");
    if (has("leak_current") && leak_current.size() != read_rbl.size())
      fail(path, leak_line, "leak_current must follow the read_rbl grid");
    if (rwl_rise + read_delay < 0.0) fail(path, line, "the read must start after the clock's rising edge");
    if (read_end - read_delay < MAX_STEP * (1 - 1e-9)) fail(path, line, "the read must last a 20 ps step or more");
    if (sae_rise < read_end) fail(path, line, "the strobe must not come before the read ends");
  endtask

  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    trace = $test$plusargs("saurel_model_trace");
    load(path);

    drive = new[COLUMNS * read_vrs.size() * read_rbl.size()];
    measure_grid(SN, read_sn);
    measure_grid(RBL, read_rbl);
    measure_grid(VRS, read_vrs);
    measure_grid(SOURCE_VRS, source_vrs);
    measure_grid(SOURCE_GATE, source_gate);
    vrs = vrs_rest;
    gate = gate_rest;
    decap = vrs_rest;

    // unwritten cells hold a zero from time zero
    foreach (closed_at[row]) closed_at[row] = 0.0;
    update_storage();
    vref = 0.0;
    vref_released = 0.0;
    foreach (rbl[column]) begin
      rbl[column] = v_precharge;
      refl[column] = 0.0;
      sensed[column] = 0.0;
    end
    loaded = 1;
  end

endmodule

// Real-number view of the ocalock analog blocks: tune_hold, VCO tank, ILFD lock, CML chain and supply.
`timescale 1ns / 1fs

module ocalock_analog (
  input  real        vdd,          // V
  input  real        vtune,        // V
  input  logic       tune_mid,     // vctl held at the replica level
  input  logic       enable,
  input  logic [3:0] band,
  output logic       lo_p,
  output logic       lo_n,
  output logic       clk_count,
  output real        f_vco_ghz,
  output logic       locked,
  output real        idd_ma
);

  localparam real PI = 3.141592653589793;
  localparam int  PARAMETERS = 25;

  // PARAMETERS, READ FROM +ocalock_params
  real inductance_nh;
  real c0_ff;
  real cvar_ff [3];               // at vctl_v[0..2]
  real vctl_v [3];                // 0.2 V, held level, vdd - 0.2 V
  real unit_ff [4];               // bank unit of each code bit
  real ilfd_inductance_nh;
  real ilfd_c0_ff;
  real copy_ff [3];               // ILFD fine-tune copy at vctl_v[0..2]
  real ilfd_unit_ff;              // ILFD bank unit of bit 0, binary above it
  real ilfd_q;
  real injection_ratio;           // Iinj/Iosc
  real bias_ns;
  real lock_ns;
  real cml_free_ghz;
  real idd_running_ma;
  real idd_powerdown_ua;
  bit  loaded;

  string names [PARAMETERS] = '{
    "inductance_nh", "c0_ff", "cvar_low_ff", "cvar_held_ff", "cvar_high_ff",
    "vctl_low_v", "vctl_held_v", "vctl_high_v", "unit0_ff", "unit1_ff", "unit2_ff", "unit3_ff",
    "ilfd_inductance_nh", "ilfd_c0_ff", "ilfd_copy_low_ff", "ilfd_copy_held_ff", "ilfd_copy_high_ff",
    "ilfd_unit_ff", "ilfd_q", "injection_ratio", "bias_ns", "lock_ns", "cml_free_ghz",
    "idd_running_ma", "idd_powerdown_ua"
  };

  function automatic int parameter_index(input string name);
    for (int i = 0; i < PARAMETERS; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0:  inductance_nh = value;
      1:  c0_ff = value;
      2:  cvar_ff[0] = value;
      3:  cvar_ff[1] = value;
      4:  cvar_ff[2] = value;
      5:  vctl_v[0] = value;
      6:  vctl_v[1] = value;
      7:  vctl_v[2] = value;
      8:  unit_ff[0] = value;
      9:  unit_ff[1] = value;
      10: unit_ff[2] = value;
      11: unit_ff[3] = value;
      12: ilfd_inductance_nh = value;
      13: ilfd_c0_ff = value;
      14: copy_ff[0] = value;
      15: copy_ff[1] = value;
      16: copy_ff[2] = value;
      17: ilfd_unit_ff = value;
      18: ilfd_q = value;
      19: injection_ratio = value;
      20: bias_ns = value;
      21: lock_ns = value;
      22: cml_free_ghz = value;
      23: idd_running_ma = value;
      24: idd_powerdown_ua = value;
      default: ;
    endcase
  endtask

  task automatic load_parameters();
    string path;
    string line;
    string name;
    string rest;
    real   value;
    int    file;
    int    fields;
    int    index;
    int    line_number;
    bit    seen [PARAMETERS];

    if (!$value$plusargs("ocalock_params=%s", path))
      $fatal(1, "ocalock_analog: no +ocalock_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "ocalock_analog: cannot read %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name == "") continue;
      if (fields != 2)
        $fatal(1, "ocalock_analog: %s line %0d is not one name and one number", path, line_number);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "ocalock_analog: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index])
        $fatal(1, "ocalock_analog: %s line %0d: %s given twice", path, line_number, name);
      seen[index] = 1'b1;
      set_parameter(index, value);
    end
    $fclose(file);

    for (int i = 0; i < PARAMETERS; i++)
      if (!seen[i])
        $fatal(1, "ocalock_analog: %s has no value for %s", path, names[i]);
    if (inductance_nh <= 0.0 || c0_ff <= 0.0 || ilfd_inductance_nh <= 0.0 || ilfd_c0_ff <= 0.0
        || ilfd_unit_ff <= 0.0 || ilfd_q <= 0.0 || injection_ratio <= 0.0
        || cml_free_ghz <= 0.0 || lock_ns < bias_ns
        || bias_ns < 0.0 || !(vctl_v[0] < vctl_v[1] && vctl_v[1] < vctl_v[2]))
      $fatal(1, "ocalock_analog: %s holds a value out of range", path);
  endtask

  initial begin
    loaded = 1'b0;
    load_parameters();
    loaded = 1'b1;
  end

  // FINE TUNE
  real vctl;

  assign vctl = tune_mid ? vctl_v[1] : vtune;

  // Quadratic through the three fitted levels, flat outside 0.2 .. vdd - 0.2
  function automatic real through_levels(input real v, input real at_low, input real at_held, input real at_high);
    real low;
    real high;
    real x;
    low  = (vctl_v[0] > 0.2) ? vctl_v[0] : 0.2;
    high = (vctl_v[2] < vdd - 0.2) ? vctl_v[2] : vdd - 0.2;
    x = v;
    if (x > high) x = high;
    if (x < low)  x = low;
    return at_low * (x - vctl_v[1]) * (x - vctl_v[2]) / ((vctl_v[0] - vctl_v[1]) * (vctl_v[0] - vctl_v[2]))
         + at_held * (x - vctl_v[0]) * (x - vctl_v[2]) / ((vctl_v[1] - vctl_v[0]) * (vctl_v[1] - vctl_v[2]))
         + at_high * (x - vctl_v[0]) * (x - vctl_v[1]) / ((vctl_v[2] - vctl_v[0]) * (vctl_v[2] - vctl_v[1]));
  endfunction

  function automatic real varactor_ff(input real v);
    return through_levels(v, cvar_ff[0], cvar_ff[1], cvar_ff[2]);
  endfunction

  function automatic real copy_of_varactor_ff(input real v);
    return through_levels(v, copy_ff[0], copy_ff[1], copy_ff[2]);
  endfunction

  // Code 0 switches every unit on
  function automatic real bank_ff(input logic [3:0] code);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (!code[bit_index]) sum += unit_ff[bit_index];
    return sum;
  endfunction

  // TANKS
  // The ILFD's bank is binary on the same code, so code 0 switches 15 units on.
  real tank_ff;
  real f_tank_ghz;
  real ilfd_tank_ff;
  real f_ilfd_ghz;

  always @(band or vctl or vdd or loaded) begin
    tank_ff = c0_ff + bank_ff(band) + varactor_ff(vctl);
    f_tank_ghz = (tank_ff > 0.0) ? 1.0e3 / (2.0 * PI * $sqrt(inductance_nh * tank_ff)) : 0.0;
    ilfd_tank_ff = ilfd_c0_ff + ilfd_unit_ff * (15 - band) + copy_of_varactor_ff(vctl);
    f_ilfd_ghz = (ilfd_tank_ff > 0.0) ? 1.0e3 / (2.0 * PI * $sqrt(ilfd_inductance_nh * ilfd_tank_ff)) : 0.0;
  end

  // START-UP
  // Each wake gets its own number, so a delay left over from an earlier wake
  // never sets the flags of a later one.
  logic biased;
  logic lock_time;
  int   wake_number;

  initial begin
    biased = 1'b0;
    lock_time = 1'b0;
    wake_number = 0;
  end

  task automatic wake(input int number);
    #(bias_ns);
    if (enable && number == wake_number) biased = 1'b1;
    #(lock_ns - bias_ns);
    if (enable && number == wake_number) lock_time = 1'b1;
  endtask

  always @(posedge enable) begin
    wake_number++;
    fork
      wake(wake_number);
    join_none
  end

  always @(negedge enable) begin
    wake_number++;
    biased = 1'b0;
    lock_time = 1'b0;
  end

  // DIVIDER LOCK
  // Tail injection reaches the pair only through mixing, hence the 2/pi:
  // the divider holds while half the VCO lies within f_ILFD (1/2Q)(2/pi)(Iinj/Iosc)
  // of its own frequency, and runs free at f_ILFD otherwise.
  real  f_lo_ghz;
  real  lock_range_ghz;
  logic in_range;

  assign lock_range_ghz = f_ilfd_ghz / (2.0 * ilfd_q) * (2.0 / PI) * injection_ratio;
  assign in_range = (f_tank_ghz / 2.0 - f_ilfd_ghz <= lock_range_ghz)
                 && (f_ilfd_ghz - f_tank_ghz / 2.0 <= lock_range_ghz);
  assign locked = lock_time && in_range;
  assign f_lo_ghz = in_range ? f_tank_ghz / 2.0 : f_ilfd_ghz;
  assign f_vco_ghz = (enable && biased) ? f_tank_ghz : 0.0;
  assign idd_ma = enable ? idd_running_ma : idd_powerdown_ua * 1.0e-3;

  // OSCILLATORS
  // Each edge is placed on an ideal time kept in a real, so the 1 fs
  // rounding of every delay does not add up into a frequency error.
  logic lo_phase;
  logic clk_phase;
  real  lo_next_ns;
  real  clk_next_ns;
  real  half_ns;

  initial begin
    lo_phase = 1'b0;
    forever begin
      wait (lock_time);
      lo_next_ns = $realtime;
      while (lock_time) begin
        if (f_lo_ghz <= 0.0) $fatal(1, "ocalock_analog: LO frequency %g GHz", f_lo_ghz);
        lo_next_ns += 0.5 / f_lo_ghz;
        #(lo_next_ns - $realtime) lo_phase = ~lo_phase;
      end
    end
  end

  // clk_count runs free at the CML chain's own rate until the LO starts.
  initial begin
    clk_phase = 1'b0;
    forever begin
      wait (biased);
      clk_next_ns = $realtime;
      while (biased) begin
        half_ns = lock_time ? 4.0 / f_lo_ghz : 4.0 / cml_free_ghz;
        if (!(half_ns > 0.0)) $fatal(1, "ocalock_analog: clk_count half period %g ns", half_ns);
        clk_next_ns += half_ns;
        #(clk_next_ns - $realtime) clk_phase = ~clk_phase;
      end
    end
  end

  assign lo_p = lock_time & lo_phase;
  assign lo_n = lock_time & ~lo_phase;
  assign clk_count = biased & clk_phase;

endmodule

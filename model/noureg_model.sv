// Noureg real-number model
//
// The regulator as discrete-time real arithmetic at a fixed step, with every parameter fitted from the
// block benches of one corner. Stage 1 integrates the input error into a pass current command, Cc's
// path returns a pass current for each volt that VOUT moves, and the command reaches the pass device
// through the gate lag and a short delay. Gains, lag and offset follow the pass current, by log
// interpolation between the amplifier bench's load points, in the table of the present mode.

`timescale 1ns / 1ps

// The model steps its states in sequence inside one clocked process.
/* verilator lint_off BLKSEQ */

module noureg_model #(
  parameter real TIME_STEP = 100e-12
) (
  input  logic clock,
  input  real  vin,
  input  real  vss,
  input  real  en,
  input  real  mode,
  input  real  vref,
  input  real  load_current,
  input  real  load_capacitance,
  output real  vout,
  output real  supply_current
);

  localparam int MODES = 2;
  localparam int ECO = 0;
  localparam int FULL = 1;
  localparam int MOST_POINTS = 8;
  localparam int FIELDS = 11;
  localparam int DELAY_TAPS = 4096;

  // per-point fields, in table order
  localparam int PASS_CURRENT = 0;
  localparam int INPUT_OFFSET = 1;
  localparam int AMPLIFIER_CURRENT = 2;
  localparam int INTEGRAL_GAIN = 3;
  localparam int PROPORTIONAL_GAIN = 4;
  localparam int GATE_POLE = 5;
  localparam int DELAY = 6;
  localparam int SUPPLY_INTEGRAL_GAIN = 7;
  localparam int SUPPLY_DIRECT_GAIN = 8;
  localparam int LOAD_CURRENT = 9;
  localparam int OUTPUT_LEVEL = 10;

  // corner parameters
  real supply_voltage;
  real output_capacitance;
  real feedback_ratio;
  real feedback_conductance;
  real bias_start_voltage;
  real reference_ratio;
  real softstart_time_constant;
  real pass_on_resistance;

  string corner_names [8] = '{"supply_voltage", "output_capacitance", "feedback_ratio", "feedback_conductance",
                              "reference_ratio", "softstart_time_constant", "pass_on_resistance", "bias_start_voltage"};

  int  points [MODES];
  real table_value [MODES][MOST_POINTS][FIELDS];
  real log_current [MODES][MOST_POINTS];

  // state
  real reference_level;
  real command;
  real gate_current;
  real pass_current;
  real vout_last;
  real vin_last;
  bit  stepped;
  real history [DELAY_TAPS];
  int  newest;

  // Parameter file

  function automatic string field_name(int field);
    case (field)
      PASS_CURRENT:         return "pass_current";
      INPUT_OFFSET:         return "input_offset";
      AMPLIFIER_CURRENT:    return "amplifier_current";
      INTEGRAL_GAIN:        return "integral_gain";
      PROPORTIONAL_GAIN:    return "proportional_gain";
      GATE_POLE:            return "gate_pole";
      DELAY:                return "delay";
      SUPPLY_INTEGRAL_GAIN: return "supply_integral_gain";
      SUPPLY_DIRECT_GAIN:   return "supply_direct_gain";
      LOAD_CURRENT:         return "load_current";
      default:              return "output_level";
    endcase
  endfunction

  function automatic string mode_name(int index);
    return index != ECO ? "full" : "eco";
  endfunction

  // A number as Python's repr or %g writes it: sign, digits, point, exponent, and nothing else.
  function automatic bit is_number(string text);
    int digits = 0;
    int index = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "-" || text[0] == "+") index = 1;
    while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
        index++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "-" || text[index] == "+")) index++;
      if (index >= text.len()) return 0;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") index++;
    end
    return index == text.len();
  endfunction

  function automatic bit blank_or_comment(string line);
    for (int index = 0; index < line.len(); index++) begin
      if (line[index] == "#") return 1;
      if (line[index] != " " && line[index] != "\t" && line[index] != "\n" && line[index] != "\r") return 0;
    end
    return 1;
  endfunction

  // "name number" lines, with blank lines and # comments between them. The testbenches read their
  // limits with it too, so reader names the caller in the messages.
  task automatic read_numbers(string path, string reader, output real values [string]);
    int    file;
    int    line_number = 0;
    int    count;
    string line;
    string name;
    string text;
    /* verilator lint_off UNUSEDSIGNAL */
    string extra;  // a third word makes the count 3
    /* verilator lint_on UNUSEDSIGNAL */
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: can't open %s", reader, path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (blank_or_comment(line)) continue;
      // $sscanf gives -1 here where the line ends early, so a third word is looked for apart.
      count = $sscanf(line, "%s %s", name, text);
      if (count == 2 && $sscanf(line, "%s %s %s", name, text, extra) == 3) count = 3;
      if (count != 2 || !is_number(text))
        $fatal(1, "%s: %s, line %0d: expected a name and a number: %s", reader, path, line_number, line);
      void'($sscanf(text, "%f", value));
      if (values.exists(name)) $fatal(1, "%s: %s, line %0d: %s is given twice", reader, path, line_number, name);
      values[name] = value;
    end
    $fclose(file);
    if (line_number == 0) $fatal(1, "%s: %s is empty", reader, path);
  endtask

  task automatic read_parameters(string path);
    real   values [string];
    string name;

    read_numbers(path, "noureg_model", values);
    foreach (values[given])
      if (!store(given, values[given])) $fatal(1, "noureg_model: %s: no parameter is named %s", path, given);

    foreach (corner_names[index])
      if (!values.exists(corner_names[index])) $fatal(1, "noureg_model: %s lacks %s", path, corner_names[index]);
    for (int index = 0; index < MODES; index++) begin
      name = {mode_name(index), "_points"};
      if (!values.exists(name)) $fatal(1, "noureg_model: %s lacks %s", path, name);
      if (points[index] < 2 || points[index] > MOST_POINTS)
        $fatal(1, "noureg_model: %s gives %0d, and the model takes 2 to %0d", name, points[index], MOST_POINTS);
      for (int point = 0; point < points[index]; point++)
        for (int field = 0; field < FIELDS; field++) begin
          name = $sformatf("%s_%0d_%s", mode_name(index), point, field_name(field));
          if (!values.exists(name)) $fatal(1, "noureg_model: %s lacks %s", path, name);
        end
    end
    check_parameters();
  endtask

  function automatic bit store(string name, real value);
    case (name)
      "supply_voltage":          supply_voltage = value;
      "output_capacitance":      output_capacitance = value;
      "feedback_ratio":          feedback_ratio = value;
      "feedback_conductance":    feedback_conductance = value;
      "bias_start_voltage":      bias_start_voltage = value;
      "reference_ratio":         reference_ratio = value;
      "softstart_time_constant": softstart_time_constant = value;
      "pass_on_resistance":      pass_on_resistance = value;
      "eco_points":              points[ECO] = int'(value);
      "full_points":             points[FULL] = int'(value);
      default: begin
        for (int index = 0; index < MODES; index++)
          for (int point = 0; point < MOST_POINTS; point++)
            for (int field = 0; field < FIELDS; field++)
              if (name == $sformatf("%s_%0d_%s", mode_name(index), point, field_name(field))) begin
                table_value[index][point][field] = value;
                return 1;
              end
        return 0;
      end
    endcase
    return 1;
  endfunction

  // Each gain, pole and time must be positive, and the pass current must rise from point to point.
  function automatic void check_parameters();
    if (!(supply_voltage > 0 && output_capacitance > 0 && feedback_ratio > 0 && feedback_ratio < 1 &&
          feedback_conductance > 0 && bias_start_voltage > 0 && bias_start_voltage < supply_voltage &&
          reference_ratio > 0 && reference_ratio < 1 && softstart_time_constant > 0 &&
          pass_on_resistance > 0))
      $fatal(1, "noureg_model: a corner parameter is out of its range");
    for (int index = 0; index < MODES; index++)
      for (int point = 0; point < points[index]; point++) begin
        for (int field = 0; field < FIELDS; field++)
          if (table_value[index][point][field] != table_value[index][point][field])
            $fatal(1, "noureg_model: %s point %0d: %s is not a number", mode_name(index), point, field_name(field));
        if (!(table_value[index][point][PASS_CURRENT] > 0 && table_value[index][point][AMPLIFIER_CURRENT] > 0 &&
              table_value[index][point][INTEGRAL_GAIN] > 0 && table_value[index][point][PROPORTIONAL_GAIN] > 0 &&
              table_value[index][point][GATE_POLE] > 0 && table_value[index][point][DELAY] >= 0 &&
              table_value[index][point][OUTPUT_LEVEL] > 0 &&
              table_value[index][point][DELAY] < (DELAY_TAPS - 1) * TIME_STEP))
          $fatal(1, "noureg_model: %s point %0d: a current, gain, pole or delay is out of its range", mode_name(index), point);
        if (point > 0 && !(table_value[index][point][PASS_CURRENT] > table_value[index][point - 1][PASS_CURRENT]))
          $fatal(1, "noureg_model: %s mode: the pass current must rise from point to point", mode_name(index));
        log_current[index][point] = $ln(table_value[index][point][PASS_CURRENT]);
      end
  endfunction

  // Table lookup

  real integral_gain;
  real proportional_gain;
  real gate_pole;
  real loop_delay;
  real supply_integral_gain;
  real supply_direct_gain;
  real input_offset;
  real amplifier_current;
  real floor_conductance;

  function automatic real between(real low, real high, real share, bit logarithmic);
    return logarithmic ? $exp($ln(low) + share * ($ln(high) - $ln(low))) : low + share * (high - low);
  endfunction

  // Below the lowest point and above the highest, the end point's values hold.
  task automatic look_up(bit index, real current);
    int  segment = 0;
    real share = 0.0;
    real position;
    int  last = points[index] - 1;
    position = $ln(current > table_value[index][0][PASS_CURRENT] ? current : table_value[index][0][PASS_CURRENT]);
    if (position >= log_current[index][last]) begin
      segment = last - 1;
      share = 1.0;
    end else begin
      while (segment < last - 1 && position > log_current[index][segment + 1]) segment++;
      share = (position - log_current[index][segment]) / (log_current[index][segment + 1] - log_current[index][segment]);
    end
    integral_gain = between(table_value[index][segment][INTEGRAL_GAIN], table_value[index][segment + 1][INTEGRAL_GAIN], share, 1);
    proportional_gain = between(table_value[index][segment][PROPORTIONAL_GAIN], table_value[index][segment + 1][PROPORTIONAL_GAIN], share, 1);
    gate_pole = between(table_value[index][segment][GATE_POLE], table_value[index][segment + 1][GATE_POLE], share, 1);
    loop_delay = between(table_value[index][segment][DELAY], table_value[index][segment + 1][DELAY], share, 0);
    // The supply gains go as their ratios to the loop gains that they work against, so that the line
    // regulation, which is that ratio, runs straight from point to point.
    supply_integral_gain = integral_gain * between(
        table_value[index][segment][SUPPLY_INTEGRAL_GAIN] / table_value[index][segment][INTEGRAL_GAIN],
        table_value[index][segment + 1][SUPPLY_INTEGRAL_GAIN] / table_value[index][segment + 1][INTEGRAL_GAIN], share, 0);
    supply_direct_gain = proportional_gain * between(
        table_value[index][segment][SUPPLY_DIRECT_GAIN] / table_value[index][segment][PROPORTIONAL_GAIN],
        table_value[index][segment + 1][SUPPLY_DIRECT_GAIN] / table_value[index][segment + 1][PROPORTIONAL_GAIN], share, 0);
    input_offset = between(table_value[index][segment][INPUT_OFFSET], table_value[index][segment + 1][INPUT_OFFSET], share, 0);
    amplifier_current = between(table_value[index][segment][AMPLIFIER_CURRENT], table_value[index][segment + 1][AMPLIFIER_CURRENT], share, 1);
    // The minimum-load sink and the feedback divider draw the pass current of the no-load point at
    // the output level, and are taken as one conductance so that VOUT decays to 0 with EN low.
    floor_conductance = (table_value[index][0][PASS_CURRENT] - table_value[index][0][LOAD_CURRENT])
                        / table_value[index][0][OUTPUT_LEVEL];
  endtask

  // Start

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "noureg_model: give the parameter file as +parameters=PATH");
    read_parameters(path);
    vout = 0.0;
    vout_last = 0.0;
    vin_last = 0.0;
    stepped = 0;
    supply_current = 0.0;
    reference_level = 0.0;
    command = 0.0;
    gate_current = 0.0;
    pass_current = 0.0;
    newest = 0;
    foreach (history[index]) history[index] = 0.0;
  end

  // Step

  always @(posedge clock) begin
    bit  enabled;
    bit  full;
    int  taps;
    real most;
    real error;
    real delayed;
    real next_vout;

    // The bias core starts only once VIN has reached its start-up level.
    enabled = (en - vss) > 0.5 * (vin - vss) && vin - vss >= bias_start_voltage;
    full = (mode - vss) > 0.5 * (vin - vss);
    most = (vin > vout ? vin - vout : 0.0) / pass_on_resistance;
    look_up(full, pass_current);
    if (!stepped) vin_last = vin;
    stepped = 1;

    // soft start and stage 1
    if (enabled) begin
      reference_level += (reference_ratio * (vref - vss) - reference_level) * (1.0 - $exp(-TIME_STEP / softstart_time_constant));
      error = reference_level + input_offset - feedback_ratio * (vout - vss);
      command = clamp(command + integral_gain * error * TIME_STEP - proportional_gain * (vout - vout_last)
                      + supply_integral_gain * (vin - vss - supply_voltage) * TIME_STEP + supply_direct_gain * (vin - vin_last),
                      0.0, most);
    end else begin
      // off: Css discharged, GATE at VIN
      reference_level = 0.0;
      command = 0.0;
    end
    vin_last = vin;

    // gate lag and delay
    newest = (newest + 1) % DELAY_TAPS;
    history[newest] = command;
    taps = int'(loop_delay / TIME_STEP);
    delayed = history[(newest - taps + DELAY_TAPS) % DELAY_TAPS];
    gate_current = enabled ? gate_current + (delayed - gate_current) * (1.0 - $exp(-gate_pole * TIME_STEP)) : 0.0;
    pass_current = clamp(gate_current, 0.0, most);

    // output node
    // When off, the minimum-load sink is off with the bias, and the feedback divider alone
    // discharges the output.
    next_vout = vout + (pass_current - load_current - (enabled ? floor_conductance : feedback_conductance) * (vout - vss))
                * TIME_STEP / (output_capacitance + load_capacitance);
    vout_last = vout;
    vout = next_vout > vss ? next_vout : vss;
    supply_current = enabled ? pass_current + amplifier_current : 0.0;
  end

  function automatic real clamp(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

endmodule

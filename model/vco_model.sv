// ---------------------------------------------------------------------------
// vco_model.sv  Real-number model of the LC VCO
// ---------------------------------------------------------------------------
`timescale 1ps/1fs
module vco_model #(parameter string PARAMETERS = "vco_model.param") (
  input  logic       pd,
  input  logic [3:0] code,
  input  real        vtune,
  output logic       clk,
  output real        frequency_hz,
  output real        supply_current_a
);

  localparam real PI      = 3.14159265358979323846;
  localparam int  SCALARS = 10;
  localparam int  BANKS   = 3;
  localparam int  ROWS    = 64;

  // -------------------------------------------------------------------------
  // Parameters
  // -------------------------------------------------------------------------
  real inductance_h;
  real resistance_ohm;
  real c_fixed_f;
  real c_step_f [0:3];
  real current_running_a;
  real current_powerdown_a;
  real wake_delay_s;

  real table_v [0:BANKS-1][0:ROWS-1];
  real table_c [0:BANKS-1][0:ROWS-1];
  int  table_rows [0:BANKS-1];
  bit  loaded = 1'b0;

  string scalar_name [0:SCALARS-1] = '{
    "inductance_h", "resistance_ohm", "c_fixed_f", "c_step0_f", "c_step1_f", "c_step2_f",
    "c_step3_f", "current_running_a", "current_powerdown_a", "wake_delay_s"
  };
  string bank_name [0:BANKS-1] = '{"varactor_a", "varactor_b", "varactor_c"};

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  // Decimal number with optional sign, fraction and exponent, nothing else.
  // Character tests are written out in place because Icarus 13 returns stale
  // values from small helper functions called inside these loops.
  function automatic bit is_number(string text);
    int  i;
    int  digits;
    int  exponent_digits;
    bit  digit;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 1'b0;
    if (text[0] == "+" || text[0] == "-") i++;
    digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
    while (digit) begin
      i++;
      digits++;
      digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
      while (digit) begin
        i++;
        digits++;
        digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_digits = 0;
      digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
      while (digit) begin
        i++;
        exponent_digits++;
        digit = i < text.len() && text[i] >= "0" && text[i] <= "9";
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic real number(string text, string path, int line_number);
    if (!is_number(text))
      $fatal(1, "vco_model: %s line %0d: '%s' is not a number", path, line_number, text);
    return text.atoreal();
  endfunction

  task automatic set_scalar(int index, real value);
    case (index)
      0: inductance_h        = value;
      1: resistance_ohm      = value;
      2: c_fixed_f           = value;
      3: c_step_f[0]         = value;
      4: c_step_f[1]         = value;
      5: c_step_f[2]         = value;
      6: c_step_f[3]         = value;
      7: current_running_a   = value;
      8: current_powerdown_a = value;
      9: wake_delay_s        = value;
    endcase
  endtask

  task automatic load(string path);
    int    file;
    int    line_number = 0;
    string line;
    string words [0:3];
    int    count;
    int    start;
    byte   character;
    bit    space;
    bit    seen [0:SCALARS-1];
    bit    known;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vco_model: cannot open parameter file '%s'", path);
    foreach (seen[i]) seen[i] = 1'b0;
    foreach (table_rows[i]) table_rows[i] = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;

      // words before any comment
      count = 0;
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        character = i < line.len() ? line[i] : 8'd0;
        space = character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
        if (i == line.len() || character == "#" || space) begin
          if (start >= 0) begin
            if (count == 4) $fatal(1, "vco_model: %s line %0d: too many fields", path, line_number);
            words[count] = line.substr(start, i - 1);
            count++;
            start = -1;
          end
          if (character == "#") break;
        end else if (start < 0) begin
          start = i;
        end
      end
      if (count == 0) continue;

      // scalar entries
      known = 1'b0;
      for (int i = 0; i < SCALARS; i++)
        if (words[0] == scalar_name[i]) begin
          known = 1'b1;
          if (count != 2)
            $fatal(1, "vco_model: %s line %0d: %s takes one value", path, line_number, words[0]);
          if (seen[i])
            $fatal(1, "vco_model: %s line %0d: %s given twice", path, line_number, words[0]);
          seen[i] = 1'b1;
          set_scalar(i, number(words[1], path, line_number));
        end

      // table rows, VTUNE rising
      for (int bank = 0; bank < BANKS; bank++)
        if (words[0] == bank_name[bank]) begin
          known = 1'b1;
          if (count != 3)
            $fatal(1, "vco_model: %s line %0d: %s takes vtune and capacitance", path, line_number,
                   words[0]);
          if (table_rows[bank] == ROWS)
            $fatal(1, "vco_model: %s line %0d: %s has more than %0d rows", path, line_number,
                   words[0], ROWS);
          table_v[bank][table_rows[bank]] = number(words[1], path, line_number);
          table_c[bank][table_rows[bank]] = number(words[2], path, line_number);
          if (table_rows[bank] > 0 &&
              table_v[bank][table_rows[bank]] <= table_v[bank][table_rows[bank] - 1])
            $fatal(1, "vco_model: %s line %0d: %s vtune does not rise", path, line_number, words[0]);
          table_rows[bank]++;
        end

      if (!known)
        $fatal(1, "vco_model: %s line %0d: unknown entry '%s'", path, line_number, words[0]);
    end
    $fclose(file);

    // completeness and sense
    for (int i = 0; i < SCALARS; i++)
      if (!seen[i]) $fatal(1, "vco_model: %s has no %s", path, scalar_name[i]);
    for (int bank = 0; bank < BANKS; bank++)
      if (table_rows[bank] == 0) $fatal(1, "vco_model: %s has an empty %s table", path, bank_name[bank]);
    if (inductance_h <= 0.0) $fatal(1, "vco_model: %s: inductance_h must be positive", path);
    if (resistance_ohm < 0.0) $fatal(1, "vco_model: %s: resistance_ohm is negative", path);
    if (c_fixed_f <= 0.0) $fatal(1, "vco_model: %s: c_fixed_f must be positive", path);
    if (current_running_a < 0.0 || current_powerdown_a < 0.0 || wake_delay_s < 0.0)
      $fatal(1, "vco_model: %s: a current or the wake delay is negative", path);
  endtask

  initial begin
    string path;
    path = PARAMETERS;
    void'($value$plusargs("vco_parameters=%s", path));
    load(path);
    loaded = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Tank
  // -------------------------------------------------------------------------
  // Linear interpolation, held at the end values outside the table
  function automatic real varactor(int bank, real volts);
    int last = table_rows[bank] - 1;
    if (volts <= table_v[bank][0]) return table_c[bank][0];
    if (volts >= table_v[bank][last]) return table_c[bank][last];
    for (int i = 1; i <= last; i++)
      if (volts <= table_v[bank][i])
        return table_c[bank][i - 1] + (table_c[bank][i] - table_c[bank][i - 1]) *
               (volts - table_v[bank][i - 1]) / (table_v[bank][i] - table_v[bank][i - 1]);
    return table_c[bank][last];
  endfunction

  // w^2 = 1/(L C) - (R/L)^2
  function automatic real tank_frequency(logic [3:0] bits, real volts);
    real capacitance;
    real omega_squared;
    capacitance = c_fixed_f + varactor(0, volts);
    for (int i = 0; i < 4; i++)
      if (bits[i] === 1'b1) capacitance += c_step_f[i];
    if (bits[3] === 1'b1) capacitance += varactor(1, volts);
    if (bits[2] === 1'b1) capacitance += varactor(2, volts);
    omega_squared = 1.0 / (inductance_h * capacitance) - (resistance_ohm / inductance_h) ** 2;
    if (capacitance <= 0.0 || omega_squared <= 0.0)
      $fatal(1, "vco_model: no oscillation at code %b, vtune %.3f V (C %.4g F)", bits, volts,
             capacitance);
    return $sqrt(omega_squared) / (2.0 * PI);
  endfunction

  initial frequency_hz = 0.0;

  always @(code, vtune, loaded)
    if (loaded) frequency_hz = tank_frequency(code, vtune);

  // -------------------------------------------------------------------------
  // Power-down, wake-up and clock
  // -------------------------------------------------------------------------
  logic running = 1'b0;
  logic phase   = 1'b0;

  // Any change of pd during the wake delay starts it again from that change.
  always begin
    running = 1'b0;
    wait (loaded && pd === 1'b0);
    fork
      #(wake_delay_s * 1.0e12) running = 1'b1;
      @(pd);
    join_any
    disable fork;
    if (running) wait (pd !== 1'b0);
  end

  always begin
    phase = 1'b0;
    wait (running === 1'b1);
    while (running === 1'b1) begin
      #(0.5e12 / frequency_hz);
      phase = ~phase;
    end
  end

  assign clk = running & phase;

  always @(pd, loaded)
    supply_current_a = (pd === 1'b0) ? current_running_a : current_powerdown_a;

endmodule

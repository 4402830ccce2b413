`timescale 1ps/1fs

// Parameter set of the real-number model, read once from +params=PATH (the
// format of bench/fits.py). Optional override files in the same format,
// +overrides=PATH[,PATH...], are read after it in order, and each of their
// records replaces the record of the same name and index, so a test case
// can change a few coefficients of a base file. +pump_balance=STEP then sets
// the balance step per code at every fit temperature. Anything missing,
// repeated within one file, unknown or unparsable is fatal.
package abaskew_params;

  localparam int MAX_TEMPS = 8;

  // coefficient rows, one value per fit temperature
  localparam int BUFFER          = 0;
  localparam int LINE_C0         = 1;
  localparam int LINE_C1         = 9;
  localparam int LINE_C2         = 17;
  localparam int LINE_VDD        = 25;
  localparam int TREE_A          = 26;
  localparam int TREE_B          = 27;
  localparam int TREE_VDD        = 28;
  localparam int PUMP_S0         = 29;
  localparam int PUMP_S1         = 30;
  localparam int PUMP_CAL        = 31;
  localparam int PUMP_MISMATCH   = 32;
  localparam int PUMP_LEAK       = 33;
  localparam int SENSOR_RESET    = 34;
  localparam int SENSOR_OFFSET   = 35;
  localparam int SENSOR_WINDOW_A = 36;
  localparam int SENSOR_WINDOW_B = 37;
  localparam int BIAS_VMID       = 38;
  localparam int BIAS_HI         = 39;
  localparam int BIAS_LO         = 40;
  localparam int DIVIDER         = 41;
  localparam int CAP             = 42;
  localparam int PUMP_BALANCE    = 43;
  localparam int ROWS            = 44;

  bit    loaded;
  string corner;
  real   vdd;
  int    temps;
  real   fit_temp [MAX_TEMPS];
  real   values [ROWS*MAX_TEMPS];
  bit    present [ROWS*MAX_TEMPS];
  bit    present_here [ROWS*MAX_TEMPS];
  bit    temp_given [MAX_TEMPS];
  real   compliance_low;
  real   compliance_high;
  bit    corner_given;
  bit    vdd_given;
  bit    compliance_given;

  // assertion tally
  int failures;

  // record being parsed
  string source;
  int    line_number;
  int    token_count;
  string t0, t1, t2, t3, t4, t5, t6, t7;
  bit    replacing;

  // the caller gives the time, because $realtime inside a package does not
  // follow the timescale in Icarus
  task automatic flag(string check, real at_ps, string detail);
    failures++;
    $display("assertion %s at %0.3f ns: %s", check, at_ps / 1000.0, detail);
  endtask

  task automatic garbled(string why);
    $fatal(1, "parameter file %s line %0d: %s", source, line_number, why);
  endtask

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // sign, digits with one optional point, optional exponent
  function automatic bit is_number(string text);
    int i;
    int digits;
    int n;
    n = text.len();
    i = 0;
    digits = 0;
    if (i < n && (text[i] == "+" || text[i] == "-")) i++;
    while (i < n && is_digit(text[i])) begin i++; digits++; end
    if (i < n && text[i] == ".") begin
      i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < n && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < n && (text[i] == "+" || text[i] == "-")) i++;
      while (i < n && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == n;
  endfunction

  function automatic bit is_index(string text);
    if (text.len() == 0 || text.len() > 2) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic string token(int k);
    case (k)
      0: return t0;
      1: return t1;
      2: return t2;
      3: return t3;
      4: return t4;
      5: return t5;
      6: return t6;
      default: return t7;
    endcase
  endfunction

  task automatic need(int count);
    if (token_count != count)
      garbled($sformatf("record %s takes %0d fields, found %0d", token(0), count - 1, token_count - 1));
    for (int k = 1; k < count; k++)
      if (!is_number(token(k)))
        garbled($sformatf("field %0d of record %s is not a number: %s", k, token(0), token(k)));
  endtask

  task automatic number_at(int k, output real value);
    string text;
    text = token(k);
    value = text.atoreal();
  endtask

  task automatic index_at(int k, int limit, output int value);
    string text;
    text = token(k);
    if (!is_index(text))
      garbled($sformatf("record %s has a bad index %s", t0, text));
    value = text.atoi();
    if (value >= limit)
      garbled($sformatf("record %s index %0d is out of range", token(0), value));
  endtask

  task automatic store(int row, int index, real value);
    int slot;
    slot = row * MAX_TEMPS + index;
    if (present[slot] && !replacing)
      garbled($sformatf("record %s is repeated for index %0d", token(0), index));
    values[slot] = value;
    present[slot] = 1;
  endtask

  // one record per temperature index, a fixed list of numbers
  task automatic store_row(int first_row, int count);
    int index;
    real value;
    need(count + 2);
    index_at(1, MAX_TEMPS, index);
    for (int k = 0; k < count; k++) begin
      number_at(k + 2, value);
      store(first_row + k, index, value);
    end
  endtask

  task automatic parse_record();
    string name;
    int index;
    int band;
    real value;
    real second;
    name = t0;
    if (name == "corner") begin
      if (token_count != 2 || is_number(t1)) garbled("corner takes one word");
      if (corner_given && !replacing) garbled("corner is repeated");
      corner = t1;
      corner_given = 1;
    end else if (name == "vdd") begin
      need(2);
      if (vdd_given && !replacing) garbled("vdd is repeated");
      number_at(1, vdd);
      if (vdd <= 0.0) garbled("vdd must be positive");
      vdd_given = 1;
    end else if (name == "compliance") begin
      need(3);
      if (compliance_given && !replacing) garbled("compliance is repeated");
      number_at(1, value);
      number_at(2, second);
      if (second <= value) garbled("compliance needs its low limit first");
      compliance_low = value;
      compliance_high = second;
      compliance_given = 1;
    end else if (name == "fit_temp") begin
      need(3);
      index_at(1, MAX_TEMPS, index);
      if (temp_given[index] && !replacing) garbled("fit_temp is repeated");
      number_at(2, value);
      fit_temp[index] = value;
      temp_given[index] = 1;
    end else if (name == "line") begin
      need(6);
      index_at(1, MAX_TEMPS, index);
      index_at(2, 8, band);
      number_at(3, value);
      store(LINE_C0 + band, index, value);
      number_at(4, value);
      store(LINE_C1 + band, index, value);
      number_at(5, value);
      store(LINE_C2 + band, index, value);
    end
    else if (name == "buffer")        store_row(BUFFER, 1);
    else if (name == "line_vdd")      store_row(LINE_VDD, 1);
    else if (name == "tree")          store_row(TREE_A, 2);
    else if (name == "tree_vdd")      store_row(TREE_VDD, 1);
    else if (name == "pump")          store_row(PUMP_S0, 2);
    else if (name == "pump_cal")      store_row(PUMP_CAL, 1);
    else if (name == "pump_mismatch") store_row(PUMP_MISMATCH, 1);
    else if (name == "pump_leak")     store_row(PUMP_LEAK, 1);
    else if (name == "pump_balance")  store_row(PUMP_BALANCE, 1);
    else if (name == "sensor")        store_row(SENSOR_RESET, 4);
    else if (name == "bias")          store_row(BIAS_VMID, 3);
    else if (name == "divider")       store_row(DIVIDER, 1);
    else if (name == "cap")           store_row(CAP, 1);
    else garbled($sformatf("unknown record %s", name));
  endtask

  task automatic read_file(string path, bit is_override);
    int fd;
    string text;
    // Icarus cannot scan into package strings, so the fields land in locals first
    string w0, w1, w2, w3, w4, w5, w6, w7;
    source = path;
    replacing = is_override;
    line_number = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
    while ($fgets(text, fd)) begin
      line_number++;
      w0 = "";
      token_count = $sscanf(text, "%s %s %s %s %s %s %s %s", w0, w1, w2, w3, w4, w5, w6, w7);
      if (token_count <= 0 || w0.len() == 0 || w0[0] == "#") continue;
      t0 = w0; t1 = w1; t2 = w2; t3 = w3;
      t4 = w4; t5 = w5; t6 = w6; t7 = w7;
      parse_record();
    end
    $fclose(fd);
  endtask

  task automatic incomplete(string why);
    $fatal(1, "parameter set from %s: %s", source, why);
  endtask

  task automatic check_complete(string path);
    string name;
    temps = 0;
    while (temps < MAX_TEMPS && temp_given[temps]) temps++;
    source = path;
    if (!corner_given) incomplete("corner record is missing");
    if (!vdd_given) incomplete("vdd record is missing");
    if (temps == 0) incomplete("no fit_temp record with index 0");
    for (int i = temps; i < MAX_TEMPS; i++)
      if (temp_given[i]) incomplete($sformatf("fit_temp indices skip before %0d", i));
    for (int i = 1; i < temps; i++)
      if (fit_temp[i] <= fit_temp[i - 1]) incomplete("fit temperatures must rise with their index");
    for (int row = 0; row < ROWS; row++)
      for (int i = 0; i < MAX_TEMPS; i++) begin
        if (row == CAP && i < temps && !present[row * MAX_TEMPS + i]) begin
          values[row * MAX_TEMPS + i] = 1.0;
          present[row * MAX_TEMPS + i] = 1;
        end
        if (i >= temps && present[row * MAX_TEMPS + i])
          incomplete($sformatf("row %0d has index %0d beyond the fit temperatures", row, i));
        if (i < temps && !present[row * MAX_TEMPS + i]) begin
          name = row_name(row);
          incomplete($sformatf("record %s is missing for fit_temp index %0d", name, i));
        end
      end
    for (int i = 0; i < temps; i++) begin
      if (values[CAP * MAX_TEMPS + i] <= 0.0) incomplete("cap ratio must be positive");
      if (values[PUMP_CAL * MAX_TEMPS + i] <= 0.0) incomplete("pump_cal must be positive");
      if (values[PUMP_MISMATCH * MAX_TEMPS + i] <= 0.0) incomplete("pump_mismatch must be positive");
      if (values[PUMP_BALANCE * MAX_TEMPS + i] <= 0.0) incomplete("pump_balance must be positive");
      if (values[SENSOR_RESET * MAX_TEMPS + i] <= 0.0) incomplete("sensor reset width must be positive");
      if (values[BIAS_HI * MAX_TEMPS + i] <= values[BIAS_LO * MAX_TEMPS + i])
        incomplete("bias vc_hi must lie above vc_lo");
    end
    if (!compliance_given) begin
      compliance_low = 0.15;
      compliance_high = vdd - 0.15;
    end
  endtask

  function automatic string row_name(int row);
    if (row == BUFFER) return "buffer";
    if (row >= LINE_C0 && row < LINE_VDD) return $sformatf("line (band %0d)", (row - LINE_C0) % 8);
    if (row == LINE_VDD) return "line_vdd";
    if (row == TREE_A || row == TREE_B) return "tree";
    if (row == TREE_VDD) return "tree_vdd";
    if (row == PUMP_S0 || row == PUMP_S1) return "pump";
    if (row == PUMP_CAL) return "pump_cal";
    if (row == PUMP_MISMATCH) return "pump_mismatch";
    if (row == PUMP_LEAK) return "pump_leak";
    if (row == PUMP_BALANCE) return "pump_balance";
    if (row >= SENSOR_RESET && row <= SENSOR_WINDOW_B) return "sensor";
    if (row >= BIAS_VMID && row <= BIAS_LO) return "bias";
    if (row == DIVIDER) return "divider";
    return "cap";
  endfunction

  task automatic load();
    string path, list, name;
    int start;
    real step;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=PATH)");
    read_file(path, 0);
    if ($value$plusargs("overrides=%s", list)) begin
      start = 0;
      for (int i = 0; i <= list.len(); i++)
        if (i == list.len() || list[i] == ",") begin
          if (i == start) $fatal(1, "empty name in the override list %s", list);
          name = list.substr(start, i - 1);
          for (int slot = 0; slot < ROWS * MAX_TEMPS; slot++) present_here[slot] = 1'b0;
          read_file(name, 1);
          start = i + 1;
        end
    end
    if ($value$plusargs("pump_balance=%f", step)) begin
      if (step <= 0.0) $fatal(1, "+pump_balance=%f must be positive", step);
      for (int i = 0; i < MAX_TEMPS; i++)
        if (present[PUMP_BALANCE * MAX_TEMPS + i]) values[PUMP_BALANCE * MAX_TEMPS + i] = step;
    end
    check_complete(path);
    loaded = 1;
  endtask

  // Tree B this many mean band steps of the line at vmid slower than tree A
  // at every fit temperature, for test cases that need the band search to
  // end near a given D on any parameter file. The slower tree is the one
  // moved, so that no delay goes negative.
  task automatic shift_tree_b(real bands);
    real step;
    for (int i = 0; i < temps; i++) begin
      step = (values[(LINE_C0 + 7) * MAX_TEMPS + i] - values[LINE_C0 * MAX_TEMPS + i]) / 7.0;
      if (bands >= 0.0)
        values[TREE_B * MAX_TEMPS + i] = values[TREE_A * MAX_TEMPS + i] + bands * step;
      else
        values[TREE_A * MAX_TEMPS + i] = values[TREE_B * MAX_TEMPS + i] - bands * step;
    end
  endtask

  // linear in temperature between fit temperatures, end values held outside
  function automatic real at(int row, real temp);
    int i;
    real weight;
    if (temps == 1 || temp <= fit_temp[0]) return values[row * MAX_TEMPS];
    if (temp >= fit_temp[temps - 1]) return values[row * MAX_TEMPS + temps - 1];
    i = 0;
    while (temp > fit_temp[i + 1]) i++;
    weight = (temp - fit_temp[i]) / (fit_temp[i + 1] - fit_temp[i]);
    return values[row * MAX_TEMPS + i] * (1.0 - weight) + values[row * MAX_TEMPS + i + 1] * weight;
  endfunction

  function automatic int gray_to_binary(logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  function automatic logic [2:0] binary_to_gray(int band);
    logic [2:0] b;
    b = band[2:0];
    return b ^ (b >> 1);
  endfunction

endpackage

`timescale 1ns / 1ps

// The parameter file holds one "name value" pair a line; lines starting with #
// and blank lines are skipped. Any other line, an unknown or repeated name, or
// a missing name stops the simulation, so that the model never runs on
// defaults.
package model_params;

  localparam int TAU_POINTS_MAX = 64;

  bit    loaded = 0;
  string names[$];
  real   values[$];

  localparam string NAMES = " seed vrefp_v vrefn_v unit_sigma c_bit0_ff c_bit1_ff c_bit2_ff c_bit3_ff c_bit4_ff c_bit5_ff c_bit6_ff c_bit7_ff c_bit8_ff c_bit9_ff c_dummy_ff c_top_ff tau_points trim_step_mv offset_mv first_offset_mv noise_mv loop_ns loop1_ns lead_ns_per_mv first_lead_ns_per_mv dead_zone_ns decide_ns force_ns ";

  function automatic string file_name();
    string path;
    if (!$value$plusargs("params=%s", path)) begin
      $fatal(1, "echelon_eye_model: no parameter file; give +params=FILE");
    end
    return path;
  endfunction

  function automatic bit known(input string name);
    return contains(NAMES, {" ", name, " "}) || indexed(name, "tau_level", "_v") || indexed(name, "tau_p", "_ns") || indexed(name, "tau_n", "_ns");
  endfunction

  // names such as tau_level12_v
  function automatic bit indexed(input string name, input string head, input string tail);
    string middle;
    int index;
    if (name.len() <= head.len() + tail.len()) begin
      return 0;
    end
    if (name.substr(0, head.len() - 1) != head || name.substr(name.len() - tail.len(), name.len() - 1) != tail) begin
      return 0;
    end
    middle = name.substr(head.len(), name.len() - tail.len() - 1);
    for (index = 0; index < middle.len(); index++) begin
      if (middle[index] < "0" || middle[index] > "9") begin
        return 0;
      end
    end
    return middle.atoi() < TAU_POINTS_MAX;
  endfunction

  // every line of the file, checked and kept on the first read
  function automatic void load();
    string path, line, name, extra;
    real value;
    int fd, count, number;
    path = file_name();
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "echelon_eye_model: cannot open the parameter file %s", path);
    end
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) begin
        break;
      end
      number++;
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name[0] == "#") begin
        continue;
      end
      if (count != 2) begin
        $fatal(1, "echelon_eye_model: %s:%0d: not a name and a number: %s", path, number, line);
      end
      if (!known(name)) begin
        $fatal(1, "echelon_eye_model: %s:%0d: unknown parameter %s", path, number, name);
      end
      if (find(name) >= 0) begin
        $fatal(1, "echelon_eye_model: %s:%0d: %s given twice", path, number, name);
      end
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(fd);
    if (number == 0) begin
      $fatal(1, "echelon_eye_model: the parameter file %s is empty", path);
    end
    loaded = 1;
  endfunction

  function automatic int find(input string name);
    foreach (names[k]) begin
      if (names[k] == name) begin
        return k;
      end
    end
    return -1;
  endfunction

  // the first letter is compared alone, since a substring costs far more
  function automatic bit contains(input string text, input string word);
    int length, last;
    length = word.len();
    last   = text.len() - length;
    for (int start = 0; start <= last; start++) begin
      if (text[start] == word[0] && text.substr(start, start + length - 1) == word) begin
        return 1;
      end
    end
    return 0;
  endfunction

  function automatic real value(input string wanted);
    int index;
    if (!loaded) begin
      load();
    end
    index = find(wanted);
    if (index < 0) begin
      $fatal(1, "echelon_eye_model: no %s in the parameter file %s", wanted, file_name());
    end
    return values[index];
  endfunction

endpackage

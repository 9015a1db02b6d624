// Reads the block parameters that the model bench wrote, one "name value [value]" line each.

module param_file #(
  parameter int INDEX = -1    // reads +params<INDEX>= where there are several files
);

  localparam int MAX_LINES = 1024;

  string names [MAX_LINES];
  real   first [MAX_LINES];
  real   second[MAX_LINES];
  int    widths[MAX_LINES];  // values on the line, 1 or 2
  int    count = 0;
  bit    loaded = 0;

  // LOADING
  // A line that does not parse stops the run, so a garbled file never runs on defaults.
  initial begin
    string path, line, name, rest, word1, word2, word3, word4, option;
    int handle, fields, words, number;
    real a, b;

    // $swrite, because Icarus 13 crashes while elaborating $sformatf in a conditional expression
    if (INDEX < 0)
      option = "params=%s";
    else
      $swrite(option, "params%0d=%%s", INDEX);
    if (!$value$plusargs(option, path)) begin
      $display("error: +%s is needed", option.substr(0, option.len() - 3));
      $fatal(1);
    end
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: cannot open the parameter file %s", path);
      $fatal(1);
    end

    number = 0;
    while ($fgets(line, handle)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      fields = $sscanf(line, "%s %f %f %s", name, a, b, rest);
      words = $sscanf(line, "%s %s %s %s", word1, word2, word3, word4);
      if (fields < 2 || fields > 3 || words != fields) begin
        $display("error: %s line %0d does not read as a name and one or two numbers: %s",
                 path, number, line);
        $fatal(1);
      end
      if (a != a || b != b) begin
        $display("error: %s line %0d holds a value that is not a number", path, number);
        $fatal(1);
      end
      if (count == MAX_LINES) begin
        $display("error: %s holds more than %0d lines", path, MAX_LINES);
        $fatal(1);
      end
      names[count]  = name;
      first[count]  = a;
      second[count] = (fields == 3) ? b : 0.0;
      widths[count] = fields - 1;
      count++;
    end
    $fclose(handle);
    if (count == 0) begin
      $display("error: %s holds no parameters", path);
      $fatal(1);
    end
    loaded = 1;
  end

  // LOOKUP
  function automatic real get(input string name);
    int found = -1;
    for (int index = 0; index < count; index++)
      if (names[index] == name && widths[index] == 1) begin
        if (found >= 0) begin
          $display("error: parameter %s is given twice", name);
          $fatal(1);
        end
        found = index;
      end
    if (found < 0) begin
      $display("error: parameter %s is missing", name);
      $fatal(1);
    end
    return first[found];
  endfunction

  // kT at the corner's temperature, for the kT/C estimates
  function automatic real thermal_energy();
    return 1.380649e-23 * get("temperature_k");
  endfunction

  function automatic int rows(input string name);
    int total = 0;
    for (int index = 0; index < count; index++)
      if (names[index] == name && widths[index] == 2)
        total++;
    return total;
  endfunction

  // Row k of a two-column table, in file order.
  function automatic real column(input string name, input int row, input int which);
    int seen = 0;
    for (int index = 0; index < count; index++)
      if (names[index] == name && widths[index] == 2) begin
        if (seen == row)
          return which == 0 ? first[index] : second[index];
        seen++;
      end
    $display("error: table %s has no row %0d", name, row);
    $fatal(1);
    return 0.0;
  endfunction

endmodule

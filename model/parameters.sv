// Parameters of the model, read from the file named by +parameters=PATH, one `key value` pair a line
`timescale 1ns / 1ps

package parameters;

  function automatic string file_name();
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=PATH on the command line");
    return path;
  endfunction

  // Every block looks its values up by name, so a missing key stops the run instead of reading as zero
  function automatic bit has(input string key);
    integer file, count;
    string name;
    real number;
    file = $fopen(file_name(), "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", file_name());
    has = 0;
    while (!has && !$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, number);
      has = count == 2 && name == key;
    end
    $fclose(file);
  endfunction

  function automatic real value(input string key);
    integer file, count;
    string name;
    real number;
    file = $fopen(file_name(), "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", file_name());
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, number);
      if (count == 2 && name == key) begin
        $fclose(file);
        return number;
      end
    end
    $fatal(1, "parameter %s is missing from %s", key, file_name());
  endfunction

  // A block's own value when the file has one (a mismatch sample), otherwise its cell's
  function automatic real own_value(input string block, input string kind, input string name);
    if (has({block, ".", name})) return value({block, ".", name});
    return value({kind, ".", name});
  endfunction

endpackage

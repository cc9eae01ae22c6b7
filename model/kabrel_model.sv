// Parameter file reader, run settings and seeded random numbers of the kabrel channel model.

`timescale 1fs / 1fs

package kabrel_model;

  // Value of one parameter from the file named by +params=FILE ("name value" lines, '#' comments).
  // A missing file or name stops the run: the model holds no figure of its own.
  function automatic real param(input string name);
    string path, line, key;
    real value;
    int fd, fields;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "kabrel model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kabrel model: cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      fields = $sscanf(line, "%s %f", key, value);
      if (fields == 2 && key.substr(0, 0) != "#" && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "kabrel model: parameter %s missing from %s", name, path);
    return 0.0;
  endfunction

  // Integer run setting from +NAME=VALUE, or its default.
  function automatic longint setting(input string name, input longint default_value);
    longint value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return default_value;
  endfunction

  // Real run setting from +NAME=VALUE; required settings have no default.
  function automatic real real_setting(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "kabrel model: no +%s= given", name);
    return value;
  endfunction

  // splitmix64: the state advances by the golden ratio, the output is its mix
  localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;

  function automatic longint unsigned mix64(input longint unsigned z);
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // uniform in (0, 1), never 0, from 53 random bits
  function automatic real uniform(input longint unsigned bits);
    return (real'(bits >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller: one standard normal sample from two uniforms
  function automatic real gauss(input real u1, input real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // Tustin coefficient of a time constant: c = 2 tau / step
  function automatic real tustin(input real tau, input real step);
    return 2.0 * tau / step;
  endfunction

endpackage

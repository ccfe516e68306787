// rnm_pkg: what the real-number models of oscsampclk share: the parameter reader, the range
// check of a real signal.
//
// Parameter file (model/params/<corner>.txt, path from the plusarg +params=FILE): plain text,
// one `key value` pair a line, `#` starts a comment line, blank lines are skipped. A line with one
// token, with three or more, or a second read of the same key stops the simulation ($fatal), and
// so does a read of a key the file lacks or a value that is not a whole number (real() accepts
// only a number with nothing after it). The file is read once, on the first look-up (every
// model reads through this package, so they all see the same file). Lines are read with $fgets
// and split with $sscanf.
//
// Ranges (after svreal's habit): each real that a model computes is passed through check(),
// which stops the simulation when the value leaves its declared range or is not a number.
// real() takes the key's range too, so a parameter outside what the models are written for stops
// the run before it starts.
`timescale 1ps/1fs
package rnm_pkg;
  localparam real TREF_PS = 4000.0;   // the 250 MHz reference's period

  string keys[$];
  string vals[$];
  bit    loaded = 1'b0;
  string path = "";

  function automatic void load();
    int    fd, n, lineno;
    string line, k, v, extra;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm_pkg: plusarg +params=FILE is missing");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm_pkg: cannot open parameter file %s", path);
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      k = ""; v = ""; extra = "";
      n = $sscanf(line, "%s %s %s", k, v, extra);
      if (n <= 0 || k == "") continue;                       // blank line
      if (k.substr(0, 0) == "#") continue;                   // comment line
      if (n != 2)
        $fatal(1, "rnm_pkg: %s line %0d is not `key value`: %s", path, lineno, line);
      foreach (keys[i])
        if (keys[i] == k) $fatal(1, "rnm_pkg: %s line %0d repeats key %s", path, lineno, k);
      keys.push_back(k);
      vals.push_back(v);
    end
    $fclose(fd);
    if (keys.size() == 0) $fatal(1, "rnm_pkg: parameter file %s holds no key", path);
    loaded = 1'b1;
  endfunction

  // The text of a key's value; a missing key stops the simulation.
  function automatic string text(string key);
    load();
    foreach (keys[i]) if (keys[i] == key) return vals[i];
    $fatal(1, "rnm_pkg: key %s is missing from %s", key, path);
    return "";
  endfunction

  // A key's value as a real within [lo, hi]; anything else stops the simulation.
  function automatic real real_in(string key, real lo, real hi);
    string v, rest;
    real   r;
    int    n;
    v = text(key);
    rest = "";
    n = $sscanf(v, "%f%s", r, rest);
    if (n != 1) $fatal(1, "rnm_pkg: %s = %s in %s is not a number", key, v, path);
    if (!(r >= lo && r <= hi))
      $fatal(1, "rnm_pkg: %s = %g in %s is outside its range [%g, %g]", key, r, path, lo, hi);
    return r;
  endfunction

  // A real signal's range check: returns the value, or stops the simulation.
  function automatic real check(string name, real v, real lo, real hi);
    if (!(v >= lo && v <= hi))   // also false for a NaN
      $fatal(1, "rnm: %s = %g left its range [%g, %g] at %0t", name, v, lo, hi, $realtime);
    return v;
  endfunction

endpackage

// Fitted model parameters, read from the file named by +model_params=FILE.
package model_params;

  typedef real values_t[$];

  // Every line is "name count value..." or a comment starting with #, and a count may be 0. A model
  // takes the names it needs and skips the rest, so one file serves every model. A missing file, a
  // short line or a missing name stops the run.
  function automatic values_t lookup(input string name, input int count);
    string    path;
    int       handle;
    int       fields;
    int       entries;
    int       length;
    bit [8*512-1:0] comment;
    string    text;
    real      value;
    values_t  found;
    values_t  skipped;
    bit       seen;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model_params: no +model_params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model_params: cannot open %s", path);

    seen = 0;
    entries = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%s", text);
      if (fields != 1)
        break;
      if (text.len() > 0 && text[0] == "#") begin
        void'($fgets(comment, handle));
        continue;
      end
      fields = $fscanf(handle, "%d", length);
      if (fields != 1 || length < 0 || length > 4096)
        $fatal(1, "model_params: %s: entry %0d has no valid count", path, entries + 1);
      skipped.delete();
      for (int k = 0; k < length; k++) begin
        fields = $fscanf(handle, "%f", value);
        if (fields != 1)
          $fatal(1, "model_params: %s: entry %0d is short or not a number", path, entries + 1);
        skipped.push_back(value);
      end
      if (text == name) begin
        if (length != count)
          $fatal(1, "model_params: %s holds %0d values, %0d expected", name, length, count);
        found = skipped;
        seen = 1;
      end
      entries++;
    end
    $fclose(handle);

    if (!seen)
      $fatal(1, "model_params: %s has no entry %s", path, name);
    return found;
  endfunction

  function automatic real scalar(input string name);
    values_t values;
    values = lookup(name, 1);
    return values[0];
  endfunction

  // GAUSSIAN NOISE
  // A private xorshift generator keeps the noise the same in Verilator and Icarus for one seed.
  // The state moves through tasks, since Icarus takes only inputs as a function's arguments.
  function automatic longint unsigned xorshift(input longint unsigned state);
    longint unsigned next;
    next = state ^ (state << 13);
    next ^= next >> 7;
    next ^= next << 17;
    return next;
  endfunction

  function automatic real uniform_of(input longint unsigned state);
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  task automatic gaussian(inout longint unsigned state, output real value);
    real u1;
    real u2;
    state = xorshift(state);
    u1 = uniform_of(state);
    state = xorshift(state);
    u2 = uniform_of(state);
    value = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endtask

  function automatic longint unsigned seed_state(input int seed, input int stream);
    longint unsigned state;
    state = 64'h9E3779B97F4A7C15 ^ (longint'(seed) << 20) ^ longint'(stream);
    for (int k = 0; k < 8; k++)
      state = xorshift(state);
    return state;
  endfunction

endpackage

// ============================================================================
// hoarlo_params.sv   Parameter file reader for the analog models
// ============================================================================

`timescale 1s / 1fs

module hoarlo_params;

  localparam int BANDS      = 32;
  localparam int CODES      = 64;
  localparam int RING_TABLE = 64;

  // --------------------------------------------------------------------------
  // Values
  // --------------------------------------------------------------------------
  string corner;
  real   vdda;
  real   pfd_reset_s;
  real   pfd_window_s;
  real   refrx_delay_s;
  real   div_delay_s;
  real   lpf_r;
  real   lpf_c1;
  real   lpf_c2;
  real   preset_tau_s;
  real   ready_delay_s;
  real   ring_settle_s;

  real   ring_vctrl  [0:BANDS-1][0:RING_TABLE-1];
  real   ring_freq   [0:BANDS-1][0:RING_TABLE-1];
  int    ring_points [0:BANDS-1];

  // ring table of the other end of the temperature range, on the same rows
  real   drift_vctrl  [0:BANDS-1][0:RING_TABLE-1];
  real   drift_freq   [0:BANDS-1][0:RING_TABLE-1];
  int    drift_points [0:BANDS-1];
  bit    drift_loaded = 1'b0;

  real   icp_up      [0:CODES-1];
  real   icp_dn      [0:CODES-1];
  bit    icp_listed  [0:CODES-1];

  string path;
  string drift_path;
  bit    loaded = 1'b0;

  // --------------------------------------------------------------------------
  // Tokens
  // --------------------------------------------------------------------------
  string tokens [0:7];
  real   token_real;
  int    token_int;

  function automatic int split(input string line);
    int count = 0;
    int start = -1;
    bit blank;
    for (int i = 0; i <= line.len(); i++) begin
      blank = (i == line.len()) || line[i] == " " || line[i] == "\t" ||
              line[i] == "\n" || line[i] == 8'd13;
      if (!blank && start < 0) start = i;
      if (blank && start >= 0) begin
        if (count < 8) tokens[count] = line.substr(start, i - 1);
        count++;
        start = -1;
      end
    end
    return count;
  endfunction

  function automatic bit is_real(input string token);
    string rest;
    return $sscanf(token, "%f%s", token_real, rest) == 1;
  endfunction

  function automatic bit is_int(input string token);
    if (token.len() == 0 || token.len() > 6) return 1'b0;
    for (int i = 0; i < token.len(); i++)
      if (token[i] < "0" || token[i] > "9") return 1'b0;
    token_int = token.atoi();
    return 1'b1;
  endfunction

  // --------------------------------------------------------------------------
  // Reader
  // --------------------------------------------------------------------------
  // Leaves fault empty on success and names the first fault otherwise.
  task automatic read_file(input string name, output string fault);
    string scalar_keys [0:11] = '{"vdda", "pfd_reset_s", "pfd_window_s",
                                  "refrx_delay_s", "div_delay_s", "lpf_r",
                                  "lpf_c1", "lpf_c2", "preset_tau_s",
                                  "ready_delay_s", "ring_settle_s", "corner"};
    bit    seen [0:11];
    real   scalar [0:10];
    string line;
    string where;
    int    fd;
    int    number = 0;
    int    count;
    int    band;
    int    code;
    int    key;
    real   vctrl;
    real   freq;
    real   up;
    real   dn;
    int    required_codes [0:4] = '{1, 8, 16, 32, 63};

    fault = "";
    foreach (seen[i]) seen[i] = 1'b0;
    foreach (ring_points[i]) ring_points[i] = 0;
    foreach (icp_listed[i]) icp_listed[i] = 1'b0;

    fd = $fopen(name, "r");
    if (fd == 0) begin fault = $sformatf("cannot open parameter file '%s'", name); return; end

    while ($fgets(line, fd) > 0) begin
      number++;
      where = $sformatf("%s line %0d", name, number);
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      count = split(line);
      if (count == 0) continue;

      // table rows
      if (tokens[0] == "ring") begin
        if (count != 4 || !is_int(tokens[1]))
          begin fault = {where, ": cannot parse ring row"}; $fclose(fd); return; end
        band = token_int;
        if (!is_real(tokens[2])) begin fault = {where, ": cannot parse ring row"}; $fclose(fd); return; end
        vctrl = token_real;
        if (!is_real(tokens[3])) begin fault = {where, ": cannot parse ring row"}; $fclose(fd); return; end
        freq = token_real;
        if (band >= BANDS) begin fault = {where, ": band outside 0..31"}; $fclose(fd); return; end
        if (freq <= 0.0) begin fault = {where, ": frequency not positive"}; $fclose(fd); return; end
        if (ring_points[band] == RING_TABLE)
          begin fault = {where, ": too many points in one band"}; $fclose(fd); return; end
        for (int i = 0; i < ring_points[band]; i++)
          if (ring_vctrl[band][i] == vctrl)
            begin fault = {where, ": vctrl repeated in one band"}; $fclose(fd); return; end
        // insertion by vctrl
        begin
          int k;
          k = ring_points[band];
          while (k > 0 && ring_vctrl[band][k-1] > vctrl) begin
            ring_vctrl[band][k] = ring_vctrl[band][k-1];
            ring_freq[band][k]  = ring_freq[band][k-1];
            k--;
          end
          ring_vctrl[band][k] = vctrl;
          ring_freq[band][k]  = freq;
          ring_points[band]++;
        end
        continue;
      end

      if (tokens[0] == "icp") begin
        if (count != 4 || !is_int(tokens[1]))
          begin fault = {where, ": cannot parse icp row"}; $fclose(fd); return; end
        code = token_int;
        if (!is_real(tokens[2])) begin fault = {where, ": cannot parse icp row"}; $fclose(fd); return; end
        up = token_real;
        if (!is_real(tokens[3])) begin fault = {where, ": cannot parse icp row"}; $fclose(fd); return; end
        dn = token_real;
        if (code < 1 || code >= CODES) begin fault = {where, ": code outside 1..63"}; $fclose(fd); return; end
        if (icp_listed[code]) begin fault = {where, ": code repeated"}; $fclose(fd); return; end
        if (up <= 0.0 || dn <= 0.0) begin fault = {where, ": current not positive"}; $fclose(fd); return; end
        icp_up[code]     = up;
        icp_dn[code]     = dn;
        icp_listed[code] = 1'b1;
        continue;
      end

      // scalar keys
      key = -1;
      foreach (scalar_keys[i]) if (tokens[0] == scalar_keys[i]) key = i;
      if (key < 0) begin fault = {where, ": unknown key '", tokens[0], "'"}; $fclose(fd); return; end
      if (seen[key]) begin fault = {where, ": key repeated"}; $fclose(fd); return; end
      if (count != 2) begin fault = {where, ": cannot parse value"}; $fclose(fd); return; end
      if (key == 11) corner = tokens[1];
      else if (!is_real(tokens[1])) begin fault = {where, ": cannot parse value"}; $fclose(fd); return; end
      else scalar[key] = token_real;
      seen[key] = 1'b1;
    end
    $fclose(fd);

    // completeness
    foreach (seen[i])
      if (!seen[i]) begin fault = $sformatf("%s: key '%s' missing", name, scalar_keys[i]); return; end
    for (int b = 0; b < BANDS; b++)
      if (ring_points[b] < 2) begin
        fault = $sformatf("%s: band %0d has fewer than 2 ring rows", name, b);
        return;
      end
    foreach (required_codes[i])
      if (!icp_listed[required_codes[i]])
        begin fault = $sformatf("%s: icp code %0d missing", name, required_codes[i]); return; end

    vdda          = scalar[0];
    pfd_reset_s   = scalar[1];
    pfd_window_s  = scalar[2];
    refrx_delay_s = scalar[3];
    div_delay_s   = scalar[4];
    lpf_r         = scalar[5];
    lpf_c1        = scalar[6];
    lpf_c2        = scalar[7];
    preset_tau_s  = scalar[8];
    ready_delay_s = scalar[9];
    ring_settle_s = scalar[10];
    if (lpf_r <= 0.0 || lpf_c1 <= 0.0 || lpf_c2 <= 0.0 || preset_tau_s <= 0.0)
      begin fault = {name, ": filter or preset value not positive"}; return; end
    if (pfd_reset_s < 0.0 || pfd_window_s < 0.0 || refrx_delay_s < 0.0 ||
        div_delay_s < 0.0 || ready_delay_s < 0.0 || ring_settle_s < 0.0)
      begin fault = {name, ": negative delay"}; return; end

    // pump codes between listed ones, code 0 off
    icp_up[0] = 0.0;
    icp_dn[0] = 0.0;
    for (int c = 1; c < CODES; c++) begin
      int low;
      int high;
      if (icp_listed[c]) continue;
      low  = c;
      high = c;
      while (!icp_listed[low]) low--;
      while (!icp_listed[high]) high++;
      icp_up[c] = icp_up[low] + (icp_up[high] - icp_up[low]) * (c - low) / (high - low);
      icp_dn[c] = icp_dn[low] + (icp_dn[high] - icp_dn[low]) * (c - low) / (high - low);
    end
  endtask

  // --------------------------------------------------------------------------
  // Ring table, linear in vctrl per band
  // --------------------------------------------------------------------------
  // Index of the table segment that holds vctrl; the end segments run on
  // with their own slopes.
  function automatic int ring_segment(input int band, input real vctrl);
    int k = 0;
    while (k < ring_points[band] - 2 && vctrl > ring_vctrl[band][k+1]) k++;
    return k;
  endfunction

  // --------------------------------------------------------------------------
  // Load at time 0
  // --------------------------------------------------------------------------
  // The reader fills the main tables, so the drift file is read first and
  // its ring rows are moved aside before the main file is read.
  initial begin
    string fault;
    string drift_corner;
    real   drift_vdda;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "hoarlo_params: no +params=FILE given");
    if ($value$plusargs("drift_params=%s", drift_path)) begin
      read_file(drift_path, fault);
      if (fault != "") $fatal(1, "hoarlo_params: %s", fault);
      drift_corner = corner;
      drift_vdda   = vdda;
      for (int b = 0; b < BANDS; b++) begin
        drift_points[b] = ring_points[b];
        for (int k = 0; k < ring_points[b]; k++) begin
          drift_vctrl[b][k] = ring_vctrl[b][k];
          drift_freq[b][k]  = ring_freq[b][k];
        end
      end
      drift_loaded = 1'b1;
    end
    read_file(path, fault);
    if (fault == "" && drift_loaded) begin
      if (drift_corner != corner || drift_vdda != vdda)
        fault = $sformatf("%s: corner or vdda differs from %s", drift_path, path);
      for (int b = 0; b < BANDS && fault == ""; b++) begin
        if (drift_points[b] != ring_points[b])
          fault = $sformatf("%s: band %0d has other ring rows than %s", drift_path, b, path);
        for (int k = 0; k < ring_points[b] && fault == ""; k++)
          if (drift_vctrl[b][k] != ring_vctrl[b][k])
            fault = $sformatf("%s: band %0d has other ring rows than %s", drift_path, b, path);
      end
    end
    if (fault != "") $fatal(1, "hoarlo_params: %s", fault);
    loaded = 1'b1;
  end

endmodule

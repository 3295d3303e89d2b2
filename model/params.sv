// ----------------------------------------------------------------------------
// params.sv  model parameters: names, defaults file, overrides
// ----------------------------------------------------------------------------
// A module, not a package, so that the files compile in any order. The
// blocks reach it by its instance name, model_params, in pesspll_model.

`timescale 1ns/1ps

module model_params;

  localparam int COUNT = 32;

  real fref_mhz, vmid_v, vctrl_min_v, vctrl_max_v;
  real f_code0_ghz, band_lsb_mhz, kvco_mhz_v, kvco_curv, drift_ppm_c, temp_c;
  real amp_v_per_code, amp_code0_v, tail_start, tail_max_safe, lvl_v;
  real sampler_gain_v_rad, sampler_offset_rad, gm_us, pump_window_ns, pump_sat_ua, helper_ua;
  real r1_kohm, c1_pf, c2_pf, preset_ns, wincmp_ps, bias_us, osc_start_us, helper_window_ns;
  real refbuf_skip, refbuf_shift_ps, refbuf_tau_ns;

  string names [COUNT];
  real   values [COUNT];
  bit    given [COUNT];
  bit    loaded = 0;

  function automatic void declare();
    names = '{"fref_mhz", "vmid_v", "vctrl_min_v", "vctrl_max_v",
              "f_code0_ghz", "band_lsb_mhz", "kvco_mhz_v", "kvco_curv", "drift_ppm_c", "temp_c",
              "amp_v_per_code", "amp_code0_v", "tail_start", "tail_max_safe", "lvl_v",
              "sampler_gain_v_rad", "sampler_offset_rad", "gm_us", "pump_window_ns",
              "pump_sat_ua", "helper_ua",
              "r1_kohm", "c1_pf", "c2_pf", "preset_ns", "wincmp_ps", "bias_us", "osc_start_us",
              "helper_window_ns", "refbuf_skip", "refbuf_shift_ps", "refbuf_tau_ns"};
  endfunction

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // copy the table into the named variables
  function automatic void publish();
    fref_mhz           = values[0];   vmid_v             = values[1];
    vctrl_min_v        = values[2];   vctrl_max_v        = values[3];
    f_code0_ghz        = values[4];   band_lsb_mhz       = values[5];
    kvco_mhz_v         = values[6];   kvco_curv          = values[7];
    drift_ppm_c        = values[8];   temp_c             = values[9];
    amp_v_per_code     = values[10];  amp_code0_v        = values[11];
    tail_start         = values[12];  tail_max_safe      = values[13];
    lvl_v              = values[14];  sampler_gain_v_rad = values[15];
    sampler_offset_rad = values[16];  gm_us              = values[17];
    pump_window_ns     = values[18];  pump_sat_ua        = values[19];
    helper_ua          = values[20];  r1_kohm            = values[21];
    c1_pf              = values[22];  c2_pf              = values[23];
    preset_ns          = values[24];  wincmp_ps          = values[25];
    bias_us            = values[26];  osc_start_us       = values[27];
    helper_window_ns   = values[28];  refbuf_skip        = values[29];
    refbuf_shift_ps    = values[30];  refbuf_tau_ns      = values[31];
  endfunction

  // One "name value" pair a line, # starts a comment. Returns an error text.
  function automatic string read_file(input string path, input bit defaults);
    int    fd, code, line_number;
    string line, name, extra;
    real   value;
    bit    seen [COUNT];

    for (int i = 0; i < COUNT; i++) seen[i] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) return {"cannot open ", path};
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line.substr(i, i) == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name  = "";
      extra = "";
      code  = $sscanf(line, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (code != 2) begin
        $fclose(fd);
        return $sformatf("%s line %0d: expected a name and a number", path, line_number);
      end
      if (index_of(name) < 0) begin
        $fclose(fd);
        return $sformatf("%s line %0d: unknown name %s", path, line_number, name);
      end
      if (seen[index_of(name)]) begin
        $fclose(fd);
        return $sformatf("%s line %0d: %s given twice", path, line_number, name);
      end
      seen[index_of(name)]   = 1;
      values[index_of(name)] = value;
    end
    $fclose(fd);
    if (defaults)
      for (int i = 0; i < COUNT; i++)
        if (!seen[i]) return {path, " lacks ", names[i], ": the model and its defaults differ"};
    return "";
  endfunction

  // ranges the model and the logic depend on
  function automatic string check();
    if (fref_mhz <= 0.0)                         return "fref_mhz must be positive";
    if (!(vctrl_min_v < vmid_v && vmid_v < vctrl_max_v)) return "vmid_v must lie inside the control window";
    if (f_code0_ghz <= 0.0)                      return "f_code0_ghz must be positive";
    if (band_lsb_mhz >= 0.0)                     return "band_lsb_mhz must be negative: the search raises the code of a fast oscillator";
    if (kvco_mhz_v <= 0.0)                       return "kvco_mhz_v must be positive: up raises vctrl and the frequency";
    if (amp_v_per_code <= 0.0)                   return "amp_v_per_code must be positive";
    if (tail_start < 0.0 || tail_start > 31.0)   return "tail_start must be a 5-bit code";
    if (tail_max_safe < 0.0 || tail_max_safe > 31.0) return "tail_max_safe must be a 5-bit code";
    if (sampler_gain_v_rad <= 0.0)               return "sampler_gain_v_rad must be positive";
    if (gm_us <= 0.0 || pump_sat_ua <= 0.0)      return "gm_us and pump_sat_ua must be positive";
    if (pump_window_ns <= 0.0 || pump_window_ns >= 1000.0 / fref_mhz) return "pump_window_ns must lie inside a reference period";
    if (helper_window_ns <= 0.0 || helper_window_ns >= 1000.0 / fref_mhz) return "helper_window_ns must lie inside a reference period";
    if (r1_kohm <= 0.0 || c1_pf <= 0.0 || c2_pf <= 0.0 || preset_ns <= 0.0) return "the filter and preset values must be positive";
    if (wincmp_ps <= 0.0)                        return "wincmp_ps must be positive";
    if (bias_us < 0.0 || osc_start_us < 0.0)     return "start-up times must not be negative";
    if (refbuf_skip < 0.0 || refbuf_tau_ns < 0.0) return "refbuf_skip and refbuf_tau_ns must not be negative";
    if (refbuf_shift_ps >= 500.0 * 1000.0 / fref_mhz || refbuf_shift_ps <= -500.0 * 1000.0 / fref_mhz)
                                                 return "refbuf_shift_ps must lie within half a reference period";
    return "";
  endfunction

  // params_default.txt beside this file
  function automatic string beside(input string name);
    string here;
    here = `__FILE__;
    for (int i = here.len() - 1; i >= 0; i--)
      if (here.substr(i, i) == "/") return {here.substr(0, i), name};
    return name;
  endfunction

  // defaults (beside this file when empty), then the run's file; any error
  // ends the run
  function automatic void load(input string defaults_path, input string params_path);
    string error;
    if (defaults_path == "") defaults_path = beside("params_default.txt");
    declare();
    error = read_file(defaults_path, 1);
    if (error != "") $fatal(1, "model: %s", error);
    if (params_path != "") begin
      error = read_file(params_path, 0);
      if (error != "") $fatal(1, "model: %s", error);
    end
    publish();
    error = check();
    if (error != "") $fatal(1, "model: bad parameter: %s", error);
    loaded = 1;
  endfunction

  // tests change one value on the fly
  function automatic void set(input string name, input real value);
    if (index_of(name) < 0) $fatal(1, "model: unknown name %s", name);
    values[index_of(name)] = value;
    publish();
  endfunction

endmodule

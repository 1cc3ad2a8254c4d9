// Real-number model of the converter's two clocks, with parameters from block benches at one corner.
`timescale 1ns / 1fs

module tfc_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  logic pd,
    input  real  temp_c,
    output logic clk_ptat,
    output logic clk_con
);

  localparam real KELVIN = 273.15;
  localparam int MAX_KEYS = 64;

  // PARAMETER FILE
  string key_name [MAX_KEYS];
  real   key_value[MAX_KEYS];
  int    key_count = 0;
  bit    loaded = 1'b0;

  function automatic bit blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trimmed(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic real value_of(input string name);
    for (int index = 0; index < key_count; index++)
      if (key_name[index] == name) return key_value[index];
    $fatal(1, "tfc_model: %s has no key %s", PARAMS, name);
    return 0.0;
  endfunction

  task automatic read_params;
    int    file, equals, count, number;
    string line, name, text, rest;
    real   value;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "tfc_model: cannot open %s", PARAMS);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;

      // Drop the comment, then split at '='
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "#") begin
          if (index == 0) line = "";
          else line = line.substr(0, index - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;
      equals = -1;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "=" && equals < 0) equals = index;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "tfc_model: %s line %0d is not 'name = value': %s", PARAMS, number, line);
      name = trimmed(line.substr(0, equals - 1));
      text = trimmed(line.substr(equals + 1, line.len() - 1));
      rest = "";
      count = $sscanf(text, "%f%s", value, rest);
      if (count != 1 || rest.len() != 0)
        $fatal(1, "tfc_model: %s line %0d has no number: %s", PARAMS, number, line);
      for (int index = 0; index < key_count; index++)
        if (key_name[index] == name)
          $fatal(1, "tfc_model: %s gives %s twice", PARAMS, name);
      if (key_count == MAX_KEYS) $fatal(1, "tfc_model: %s has more than %0d keys", PARAMS, MAX_KEYS);
      key_name[key_count]  = name;
      key_value[key_count] = value;
      key_count++;
    end
    $fclose(file);
  endtask

  // MODEL PARAMETERS
  real reference_c;
  real ptat_current_ua, ptat_excess_linear_per_k, ptat_excess_square_per_k2;
  real copy_ichg_p, copy_ichg_p_linear_per_k, copy_ichg_p_square_per_k2;
  real copy_ichg_c, copy_ichg_c_linear_per_k, copy_ichg_c_square_per_k2;
  real copy_iref_c, copy_iref_c_linear_per_k, copy_iref_c_square_per_k2;
  real osc_ptat_charge_pc, osc_ptat_time_us, osc_ptat_slope_us_per_ua, osc_ptat_duty;
  real osc_con_charge_pc, osc_con_time_us, osc_con_slope_us_per_ua, osc_con_duty;
  real wake_us;

  initial begin
    read_params();
    reference_c               = value_of("reference_c");
    ptat_current_ua           = value_of("ptat_current_ua");
    ptat_excess_linear_per_k  = value_of("ptat_excess_linear_per_k");
    ptat_excess_square_per_k2 = value_of("ptat_excess_square_per_k2");
    copy_ichg_p               = value_of("copy_ichg_p");
    copy_ichg_p_linear_per_k  = value_of("copy_ichg_p_linear_per_k");
    copy_ichg_p_square_per_k2 = value_of("copy_ichg_p_square_per_k2");
    copy_ichg_c               = value_of("copy_ichg_c");
    copy_ichg_c_linear_per_k  = value_of("copy_ichg_c_linear_per_k");
    copy_ichg_c_square_per_k2 = value_of("copy_ichg_c_square_per_k2");
    copy_iref_c               = value_of("copy_iref_c");
    copy_iref_c_linear_per_k  = value_of("copy_iref_c_linear_per_k");
    copy_iref_c_square_per_k2 = value_of("copy_iref_c_square_per_k2");
    osc_ptat_charge_pc        = value_of("osc_ptat_charge_pc");
    osc_ptat_time_us          = value_of("osc_ptat_time_us");
    osc_ptat_slope_us_per_ua  = value_of("osc_ptat_slope_us_per_ua");
    osc_ptat_duty             = value_of("osc_ptat_duty");
    osc_con_charge_pc         = value_of("osc_con_charge_pc");
    osc_con_time_us           = value_of("osc_con_time_us");
    osc_con_slope_us_per_ua   = value_of("osc_con_slope_us_per_ua");
    osc_con_duty              = value_of("osc_con_duty");
    wake_us                   = value_of("wake_us");
    if (ptat_current_ua <= 0.0 || osc_ptat_duty <= 0.0 || osc_ptat_duty >= 1.0 ||
        osc_con_duty <= 0.0 || osc_con_duty >= 1.0 || wake_us < 0.0)
      $fatal(1, "tfc_model: %s holds a current, duty or wake time out of range", PARAMS);
    loaded = 1'b1;
  end

  // PTAT UNIT CURRENT
  // I = I_ref * T/T_ref * (1 + a*(T - T_ref) + b*(T - T_ref)^2), T in kelvin
  function automatic real unit_current_ua(input real celsius);
    real kelvin, reference_k, excess;
    kelvin      = celsius + KELVIN;
    reference_k = reference_c + KELVIN;
    excess      = ptat_excess_linear_per_k * (kelvin - reference_k) +
                  ptat_excess_square_per_k2 * (kelvin - reference_k) ** 2;
    return ptat_current_ua * kelvin / reference_k * (1.0 + excess);
  endfunction

  // MIRROR COPIES
  function automatic real copy(input real ratio, input real linear, input real square, input real celsius);
    return ratio + linear * (celsius - reference_c) + square * (celsius - reference_c) ** 2;
  endfunction

  function automatic real ichg_p_ua(input real celsius);
    return copy(copy_ichg_p, copy_ichg_p_linear_per_k, copy_ichg_p_square_per_k2, celsius) *
        unit_current_ua(celsius);
  endfunction

  function automatic real ichg_c_ua(input real celsius);
    return copy(copy_ichg_c, copy_ichg_c_linear_per_k, copy_ichg_c_square_per_k2, celsius) *
        unit_current_ua(celsius);
  endfunction

  function automatic real iref_c_ua(input real celsius);
    return copy(copy_iref_c, copy_iref_c_linear_per_k, copy_iref_c_square_per_k2, celsius) *
        unit_current_ua(celsius);
  endfunction

  // OSCILLATOR PERIODS
  // OSC-PTAT: T = Q/I + t0 + s*I, with its residual delay in t0
  function automatic real ptat_period_us(input real celsius);
    real current;
    current = ichg_p_ua(celsius);
    return osc_ptat_charge_pc / current + osc_ptat_time_us + osc_ptat_slope_us_per_ua * current;
  endfunction

  // OSC-CON: the same law in ICHG_C, scaled by the threshold current IREF_C over ICHG_C
  function automatic real con_period_us(input real celsius);
    real current;
    current = ichg_c_ua(celsius);
    return iref_c_ua(celsius) / current *
        (osc_con_charge_pc / current + osc_con_time_us + osc_con_slope_us_per_ua * current);
  endfunction

  // CLOCKS
  // Both clocks start low after the wake delay. Power-down stops them at once.
  real ptat_period_ns, con_period_ns;

  always begin : ptat_run
    clk_ptat = 1'b0;
    wait (loaded && pd === 1'b0);
    #(wake_us * 1000.0);
    forever begin
      ptat_period_ns = ptat_period_us(temp_c) * 1000.0;
      #((1.0 - osc_ptat_duty) * ptat_period_ns) clk_ptat = 1'b1;
      #(osc_ptat_duty * ptat_period_ns) clk_ptat = 1'b0;
    end
  end

  always begin : con_run
    clk_con = 1'b0;
    wait (loaded && pd === 1'b0);
    #(wake_us * 1000.0);
    forever begin
      con_period_ns = con_period_us(temp_c) * 1000.0;
      #((1.0 - osc_con_duty) * con_period_ns) clk_con = 1'b1;
      #(osc_con_duty * con_period_ns) clk_con = 1'b0;
    end
  end

  always @(posedge pd) begin
    disable ptat_run;
    disable con_run;
    clk_ptat = 1'b0;
    clk_con  = 1'b0;
  end

endmodule

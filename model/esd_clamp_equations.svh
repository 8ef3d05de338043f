// Parameters and clamp equations shared by esd_clamp_model and esd_clamp_strike

localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

// idle current
real temp_c;
real idle_ref_a;
real idle_ref_v;
real idle_ref_temp_c;
real idle_volt_slope_v;
real idle_temp_slope_c;

// rail, and the stack and driver tables
real rail_cap_f;
real table_rail_step_v;
real table_gate_step_v;
int  table_rail_points;
int  table_gate_points;
real stack_a [];
real driver_a [];

// detector and driver
real detector_coupling;
real detector_tau_s;
real detector_trip_v;
real hold_s;
real strike_hold_s;
real guard_s;
real gate_coupling;
real turn_on_delay_s;
real driver_on_s;
real gate_fall_s;
real gate_cap_f;

// test path and status sense
real shift_delay_s;
real logic_min_v;
real status_trip_s;
real status_release_s;
real status_rise_delay_s;
real status_fall_delay_s;
real rail_present_v;

// clamp state
real clamp_time;
real rail_last;
real rail_rest;
real rc;
bit  fired;
real fire_time;
real hold_time;
real guard_end;
real gate;
real gate_slope;

// parameter file as read
string file_names [$];
real   file_values [$];
bit    file_used [$];
int    file_lines [$];
int    file_cursor;

function automatic int find_char(string text, byte c);
    for (int k = 0; k < text.len(); k++)
        if (text[k] == c) return k;
    return -1;
endfunction

task automatic parse_parameter_line(string line, string file_name, int number);
    string text;
    string name;
    string extra;
    real value;
    int cut;
    int count;

    // comment and blank lines
    text = line;
    cut = find_char(text, "#");
    if (cut == 0) return;
    if (cut > 0) text = text.substr(0, cut - 1);
    if ($sscanf(text, "%s", name) < 1) return;

    cut = find_char(text, "=");
    if (cut <= 0 || cut >= text.len() - 1)
        $fatal(1, "%s:%0d: expected name = value, got '%s'", file_name, number, text);

    count = $sscanf(text.substr(0, cut - 1), "%s %s", name, extra);
    if (count != 1)
        $fatal(1, "%s:%0d: unreadable name in '%s'", file_name, number, text);
    count = $sscanf(text.substr(cut + 1, text.len() - 1), "%f %s", value, extra);
    if (count != 1)
        $fatal(1, "%s:%0d: unreadable value in '%s'", file_name, number, text);

    file_names.push_back(name);
    file_values.push_back(value);
    file_used.push_back(1'b0);
    file_lines.push_back(number);
endtask

// The search starts after the last name found, since the names are mostly
// read in file order and the stack table runs to hundreds of lines.
function automatic real parameter_value(string name);
    int count;
    int k;
    count = file_names.size();
    for (int offset = 0; offset < count; offset++) begin
        k = (file_cursor + offset) % count;
        if (file_names[k] == name) begin
            file_used[k] = 1'b1;
            file_cursor = k + 1;
            return file_values[k];
        end
    end
    $fatal(1, "clamp parameter %s is missing", name);
    return 0.0;
endfunction

function automatic real positive_value(string name);
    real value;
    value = parameter_value(name);
    if (!(value > 0.0))
        $fatal(1, "clamp parameter %s must be positive, got %g", name, value);
    return value;
endfunction

function automatic int count_value(string name, int least);
    real value;
    value = parameter_value(name);
    if (value != $floor(value) || value < least)
        $fatal(1, "clamp parameter %s must be a whole number of at least %0d, got %g", name, least, value);
    return int'(value);
endfunction

task automatic read_parameters();
    string file_name;
    string line;
    int handle;
    int number;

    file_cursor = 0;
    if (!$value$plusargs("clamp_params=%s", file_name))
        $fatal(1, "no parameter file: run with +clamp_params=FILE");
    handle = $fopen(file_name, "r");
    if (handle == 0)
        $fatal(1, "cannot open parameter file %s", file_name);
    number = 0;
    while ($fgets(line, handle) > 0) begin
        number++;
        parse_parameter_line(line, file_name, number);
    end
    $fclose(handle);

    temp_c = parameter_value("temp_c");
    idle_ref_a = positive_value("idle_ref_a");
    idle_ref_v = parameter_value("idle_ref_v");
    idle_ref_temp_c = parameter_value("idle_ref_temp_c");
    idle_volt_slope_v = positive_value("idle_volt_slope_v");
    idle_temp_slope_c = positive_value("idle_temp_slope_c");

    rail_cap_f = positive_value("rail_cap_f");
    table_rail_step_v = positive_value("table_rail_step_v");
    table_gate_step_v = positive_value("table_gate_step_v");
    table_rail_points = count_value("table_rail_points", 2);
    table_gate_points = count_value("table_gate_points", 2);
    stack_a = new[table_rail_points * table_gate_points];
    foreach (stack_a[k])
        stack_a[k] = parameter_value($sformatf("stack_a_%0d", k));
    // gate-off row taken off every row, last of all from itself
    for (int k = stack_a.size() - 1; k >= 0; k--)
        stack_a[k] -= stack_a[k % table_rail_points];
    driver_a = new[table_rail_points * table_gate_points];
    foreach (driver_a[k])
        driver_a[k] = parameter_value($sformatf("driver_a_%0d", k));

    detector_coupling = positive_value("detector_coupling");
    detector_tau_s = positive_value("detector_tau_s");
    detector_trip_v = positive_value("detector_trip_v");
    hold_s = positive_value("hold_s");
    strike_hold_s = positive_value("strike_hold_s");
    guard_s = positive_value("guard_s");
    gate_coupling = parameter_value("gate_coupling");
    if (!(gate_coupling >= 0.0 && gate_coupling < 1.0))
        $fatal(1, "clamp parameter gate_coupling must lie from 0 to 1, got %g", gate_coupling);
    turn_on_delay_s = positive_value("turn_on_delay_s");
    driver_on_s = positive_value("driver_on_s");
    gate_fall_s = positive_value("gate_fall_s");
    gate_cap_f = positive_value("gate_cap_f");

    shift_delay_s = positive_value("shift_delay_s");
    logic_min_v = positive_value("logic_min_v");
    status_trip_s = positive_value("status_trip_s");
    status_release_s = positive_value("status_release_s");
    status_rise_delay_s = positive_value("status_rise_delay_s");
    status_fall_delay_s = positive_value("status_fall_delay_s");
    rail_present_v = positive_value("rail_present_v");

    // A name given twice is read once, so its other line is left unused.
    foreach (file_names[k])
        if (!file_used[k]) begin
            foreach (file_names[j])
                if (j != k && file_names[j] == file_names[k])
                    $fatal(1, "%s:%0d: %s given twice", file_name, file_lines[k], file_names[k]);
            $fatal(1, "%s:%0d: unknown clamp parameter %s", file_name, file_lines[k], file_names[k]);
        end
endtask

// Idle rail current: an exponential fit in rail and temperature, going to zero
// with the rail as a subthreshold current does.
function automatic real idle_current(real rail);
    real thermal;
    if (rail <= 0.0) return 0.0;
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15);
    return idle_ref_a * $exp((rail - idle_ref_v) / idle_volt_slope_v
                             + (temp_c - idle_ref_temp_c) / idle_temp_slope_c)
           * (1.0 - $exp(-rail / thermal));
endfunction

// Tables over rail and bottom gate. Entry g * table_rail_points + r holds the
// current at r rail steps and g gate steps, and the last cell carries on
// beyond the grid.
localparam bit STACK_TABLE = 1'b0;
localparam bit DRIVER_TABLE = 1'b1;

function automatic real table_value(bit which, real rail, real gate_v);
    real rail_position;
    real gate_position;
    real low;
    real high;
    int r;
    int g;
    int k;
    rail_position = rail / table_rail_step_v;
    gate_position = gate_v / table_gate_step_v;
    r = int'($floor(rail_position));
    g = int'($floor(gate_position));
    if (r > table_rail_points - 2) r = table_rail_points - 2;
    if (g > table_gate_points - 2) g = table_gate_points - 2;
    rail_position -= r;
    gate_position -= g;
    k = g * table_rail_points + r;
    if (which == DRIVER_TABLE) begin
        low = driver_a[k] + rail_position * (driver_a[k + 1] - driver_a[k]);
        k += table_rail_points;
        high = driver_a[k] + rail_position * (driver_a[k + 1] - driver_a[k]);
    end else begin
        low = stack_a[k] + rail_position * (stack_a[k + 1] - stack_a[k]);
        k += table_rail_points;
        high = stack_a[k] + rail_position * (stack_a[k + 1] - stack_a[k]);
    end
    return low + gate_position * (high - low);
endfunction

// Stack current, taken with bias at its strike share of the rail. The gate-off
// row is the stack's leakage, which idle_current already holds, so
// read_parameters takes it off every row.
function automatic real stack_current(real rail, real gate_v);
    if (rail <= 0.0 || gate_v <= 0.0) return 0.0;
    return table_value(STACK_TABLE, rail, gate_v);
endfunction

// Current that the driver's last stage, fully on, pushes into the bottom gate
function automatic real driver_current(real rail, real gate_v);
    if (rail <= 0.0) return 0.0;
    return table_value(DRIVER_TABLE, rail, (gate_v > 0.0) ? gate_v : 0.0);
endfunction

// The charge that the bottom gate takes, by coupling or through the driver,
// comes from the rail and slows it while the clamp turns on. At release the
// gate empties into vss instead.
function automatic real clamp_current(real rail);
    real charging;
    charging = (gate_slope > 0.0) ? gate_cap_f * gate_slope : 0.0;
    return idle_current(rail) + stack_current(rail, gate) + charging;
endfunction

task automatic start_clamp(real rail);
    clamp_time = 0.0;
    rail_last = rail;
    rail_rest = rail;
    rc = 0.0;
    fired = 1'b0;
    fire_time = 0.0;
    hold_time = hold_s;
    guard_end = 0.0;
    gate = 0.0;
    gate_slope = 0.0;
endtask

// One step of the detector, its hold and the driver. The edge capacitor couples
// rail steps onto rc and the bleed resistor drains it. The injection device
// pulls rc to the rail while inject is set, and the guard holds it at vss for
// guard_s after each release, so that the rail's return cannot fire it again.
task automatic clamp_step(real dt, real rail, bit inject);
    real rail_step;
    real strength;
    real gate_last;

    clamp_time += dt;
    rail_step = rail - rail_last;
    rail_last = rail;
    rc = rc * $exp(-dt / detector_tau_s) + detector_coupling * rail_step;
    if (inject) rc = rail;
    if (rc > rail) rc = rail;
    if (rc < 0.0 || clamp_time < guard_end) rc = 0.0;

    // detector and strike hold
    // A clamp that fires from an absent rail never had on_n high, so its hold
    // node charges from the start of the strike and ends on a sagging rail. It
    // takes strike_hold_s, chosen by the rail seen before rc began to rise.
    if (!fired && rc < 0.5 * detector_trip_v) rail_rest = rail;
    if (!fired && rc > detector_trip_v) begin
        fired = 1'b1;
        fire_time = clamp_time;
        hold_time = (rail_rest < rail_present_v) ? strike_hold_s : hold_s;
    end else if (fired && rc <= detector_trip_v && clamp_time - fire_time >= hold_time) begin
        fired = 1'b0;
        guard_end = clamp_time + guard_s;
    end

    // driver: the gate follows the rail by coupling. From turn_on_delay_s after
    // the detector fires, the last stage turns on as on_n falls and its table
    // current charges the gate.
    gate_last = gate;
    gate += gate_coupling * rail_step;
    if (fired && clamp_time - fire_time >= turn_on_delay_s) begin
        if (gate < rail) begin
            strength = 1.0 - $exp(-(clamp_time - fire_time - turn_on_delay_s) / driver_on_s);
            gate += strength * driver_current(rail, gate) / gate_cap_f * dt;
        end
    end else if (!fired) begin
        gate *= $exp(-dt / gate_fall_s);
    end
    if (gate < 0.0) gate = 0.0;
    if (gate > rail) gate = (rail > 0.0) ? rail : 0.0;
    gate_slope = (gate - gate_last) / dt;
endtask

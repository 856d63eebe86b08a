`timescale 1ns/1ps

module honbit_macro (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] din,
  output logic [3:0] dout,
  input  real        vref,
  input  real        vdd,
  input  real        vddd,
  input  real        temp
);

  // block parameters of one corner, written by the model bench
  real vdd_v, temp_c;
  real t_register_ns, t_driver_ns, t_line_ns, t_detector_ns;
  real t_sense0_ns, t_sense1_ns, t_write_ns, t_read_end_ns;
  real i_read_ua, i_trip_ua, c_bitline_ff, c_replica_ff, v_trip_v, replica_ports;
  real offset_mv, offset_sigma_mv;
  real e_read_path_pj, e_write_pj, i_leak_periphery_na, i_leak_cell_na;

  // figures of the run, read by the testbenches
  int  reads, writes, wrong_reads;
  real read_energy_pj, write_energy_pj, last_access_ns, last_swing_mv;
  real standby_na;

  // the nominal macro senses against the systematic offset; +offset_sigmas=N adds N sigma
  real sigmas;

  localparam int PARAMETERS = 22;
  localparam real SAMPLE_NS = 0.001;

  logic [15:0] array [16];

  logic        done;
  logic [15:0] row_sel;
  logic [3:0]  word_sel, wdata;
  logic        start, wl, wwl, rwl, rgnd, pre, sae;

  honbit_seq sequencer (.clk, .rst_n, .en, .we, .addr, .din, .done, .row_sel, .word_sel, .wdata,
                        .start, .wl, .wwl, .rwl, .rgnd, .pre, .sae);

  // parameter file
  string loaded_names [PARAMETERS];
  real   loaded_values [PARAMETERS];
  int    loaded_count;

  function automatic int position(string name);
    for (int index = 0; index < loaded_count; index++)
      if (loaded_names[index] == name)
        return index;
    return -1;
  endfunction

  function automatic real value_of(string name, string path);
    if (position(name) < 0)
      $fatal(1, "parameter %s missing from %s", name, path);
    return loaded_values[position(name)];
  endfunction

  function automatic void load(string path);
    int file, count;
    string name;
    real value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    loaded_count = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2)
        $fatal(1, "bad line in parameter file %s", path);
      if (position(name) >= 0)
        $fatal(1, "parameter %s twice in %s", name, path);
      if (loaded_count == PARAMETERS)
        $fatal(1, "more than %0d parameters in %s", PARAMETERS, path);
      loaded_names[loaded_count] = name;
      loaded_values[loaded_count] = value;
      loaded_count++;
    end
    $fclose(file);

    vdd_v = value_of("vdd_v", path);
    temp_c = value_of("temp_c", path);
    t_register_ns = value_of("t_register_ns", path);
    t_driver_ns = value_of("t_driver_ns", path);
    t_line_ns = value_of("t_line_ns", path);
    t_detector_ns = value_of("t_detector_ns", path);
    t_sense0_ns = value_of("t_sense0_ns", path);
    t_sense1_ns = value_of("t_sense1_ns", path);
    t_write_ns = value_of("t_write_ns", path);
    t_read_end_ns = value_of("t_read_end_ns", path);
    i_read_ua = value_of("i_read_ua", path);
    i_trip_ua = value_of("i_trip_ua", path);
    c_bitline_ff = value_of("c_bitline_ff", path);
    c_replica_ff = value_of("c_replica_ff", path);
    v_trip_v = value_of("v_trip_v", path);
    replica_ports = value_of("replica_ports", path);
    offset_mv = value_of("offset_mv", path);
    offset_sigma_mv = value_of("offset_sigma_mv", path);
    e_read_path_pj = value_of("e_read_path_pj", path);
    e_write_pj = value_of("e_write_pj", path);
    i_leak_periphery_na = value_of("i_leak_periphery_na", path);
    i_leak_cell_na = value_of("i_leak_cell_na", path);
    if (i_read_ua <= 0 || i_trip_ua <= 0 || c_bitline_ff <= 0 || c_replica_ff <= 0 || replica_ports < 1
        || v_trip_v <= 0)
      $fatal(1, "read current, bitline capacitance, replica ports and trip must be positive");
  endfunction

  // equations
  // the replica's ports are copies of the cell's, so it trips after the time that the cell's
  // port current, averaged over the trip fall, takes to move the replica's charge
  function automatic real bitline_ns();
    return c_replica_ff * v_trip_v / (replica_ports * i_trip_ua);
  endfunction

  function automatic real fall_v(real time_ns);
    real fall;
    fall = i_read_ua * time_ns / c_bitline_ff;
    return fall > vdd ? vdd : fall;
  endfunction

  function automatic real read_ns(logic value);
    return t_register_ns + t_driver_ns + t_line_ns + bitline_ns() + t_detector_ns
           + (value ? t_sense1_ns : t_sense0_ns);
  endfunction

  function automatic real swing_mv(logic value);
    real bitline;
    bitline = vdd - (value ? 0.0 : fall_v(bitline_ns() + t_detector_ns));
    return (value ? bitline - vref : vref - bitline) * 1e3;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file: give +params=PATH");
    load(path);
    if (!$value$plusargs("offset_sigmas=%f", sigmas))
      sigmas = 0;
    standby_na = i_leak_periphery_na + 256 * i_leak_cell_na;
    reads = 0;
    writes = 0;
    wrong_reads = 0;
    read_energy_pj = 0;
    write_energy_pj = 0;
    done = 0;
    dout = 'x;
  end

  // a supply or temperature away from the characterised corner has no parameters
  function automatic logic in_range();
    return vdd > vdd_v - 0.01 && vdd < vdd_v + 0.01 && vddd > vdd - 0.05 && vddd < vdd + 0.05
           && temp > temp_c - 1 && temp < temp_c + 1;
  endfunction

  function automatic int index(logic [15:0] onehot);
    int found;
    found = -1;
    for (int position = 0; position < 16; position++)
      if (onehot[position])
        found = position;
    return found;
  endfunction

  // one self-timed access from each rise of start
  always @(posedge start) begin : access
    int row, word, zeros;
    logic [3:0] stored, sensed;
    real access_ns, end_ns, swing;

    // start, the request registers and the decode after them all move in one time step,
    // so the selects are sampled a picosecond later and every delay below is counted
    // from the edge
    #(SAMPLE_NS);
    row = index(row_sel);
    word = index({12'b0, word_sel});
    if (!in_range()) begin
      $error("model: %0.3f V, %0.3f V and %0.1f C are away from the parameters' %0.3f V and %0.1f C",
             vdd, vddd, temp, vdd_v, temp_c);
      dout <= 'x;
      done <= #(t_write_ns - SAMPLE_NS) 1'b1;
    end else if (wl) begin
      for (int bit_index = 0; bit_index < 4; bit_index++)
        array[row][4 * bit_index + word] <= #(t_write_ns - SAMPLE_NS) wdata[bit_index];
      writes++;
      write_energy_pj += e_write_pj;
      done <= #(t_write_ns - SAMPLE_NS) 1'b1;
    end else begin
      // column 4b + w holds bit b of word w
      zeros = 0;
      access_ns = 0;
      for (int bit_index = 0; bit_index < 4; bit_index++) begin
        stored[bit_index] = array[row][4 * bit_index + word];
        swing = swing_mv(stored[bit_index]);
        sensed[bit_index] = swing >= offset_mv + sigmas * offset_sigma_mv ? stored[bit_index] : ~stored[bit_index];
        if (sensed[bit_index] !== stored[bit_index])
          wrong_reads++;
        if (stored[bit_index] === 1'b0)
          zeros++;
        if (read_ns(stored[bit_index]) > access_ns)
          access_ns = read_ns(stored[bit_index]);
        if (bit_index == 0 || swing < last_swing_mv)
          last_swing_mv = swing;
      end
      last_access_ns = access_ns;
      end_ns = t_read_end_ns > access_ns ? t_read_end_ns : access_ns;
      reads++;
      read_energy_pj += e_read_path_pj + zeros * c_bitline_ff * vdd * 1e-3
                        * fall_v(end_ns - t_register_ns - t_driver_ns - t_line_ns);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        dout[bit_index] <= #(read_ns(stored[bit_index]) - SAMPLE_NS) sensed[bit_index];
      done <= #(end_ns - SAMPLE_NS) 1'b1;
    end
  end

  always @(negedge start)
    done <= 1'b0;

endmodule

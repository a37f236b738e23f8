/*
 * tedl_only.lib
 * The TED latch's cell of usted_tt_1p20V_25C.lib, cut from a run of
 * char/characterise.py for the specify tests.
 *
 * Corner mos_tt, 1.20 V, 25 C, ngspice with the kit's cornerMOSlv.lib.
 * Driver waveform: a straight ramp from rail to rail whose 20% to 80% time
 * is the table's input slew, so the full ramp lasts slew / 0.6.
 * Delays are taken at 50% of VDD and slews from 20% to 80%.
 * Energies are drawn from VDD per output transition, less the static power
 * drawn from VDD and, on a rising output, less the load's C * VDD^2.
 * Leakage is the static power delivered by VDD and by every input held
 * high, in each input state.
 *
 * TED latch: the setup to falling CLK is the latest D edge for which Q
 * takes the new value and ERROR is above 90% of VDD at falling CLK; the
 * hold is the earliest D edge after falling CLK for which Q keeps its value
 * and ERROR stays below 10%; the setup to rising CLK is the latest D edge
 * that raises no ERROR (negative: D may arrive that long after rising CLK).
 * They are scalar, found at a slew of 0.075 ns on D and CLK and a
 * load of 0.0035 pF on Q and ERROR, the passing side of a bisection.
 * The latch's D and CLK carry the energy of an edge that switches no
 * output, D's while CLK is low. Q's energy from D is that of the whole D
 * edge with ERROR already set; ERROR's from D, Q's from CLK and ERROR's
 * from CLK are the energy beyond that of the same edge without them.
 */
library (usted_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.3;
  default_max_capacitance : 0.2;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0.002;
  default_leakage_power_density : 0;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (usted_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : usted_tt_1p20V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
    index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
  }
  power_lut_template (energy_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
    index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
  }
  power_lut_template (passive_energy_template_7) {
    variable_1 : input_transition_time;
    index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
  }
  cell (usted_tedl_1) {
    area : 156.038;
    cell_leakage_power : 2165.41;
    leakage_power () {
      value : 2042.38;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 2098.42;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 2367.43;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 1999.43;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 2071.69;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 2413.15;
      when : "!D&CLK&!Q";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    statetable ("CLK D", "IE") {
      table : "L  -  : - : L, \
               H  R  : - : H, \
               H  F  : - : H, \
               H  L  : - : N, \
               H  H  : - : N";
    }
    pin (D) {
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.3;
      capacitance : 0.00871025;
      rise_capacitance : 0.00869417;
      fall_capacitance : 0.00872633;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.249163");
        }
        fall_constraint (scalar) {
          values ("0.330077");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.268694");
        }
        fall_constraint (scalar) {
          values ("0.190569");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.131975");
        }
        fall_constraint (scalar) {
          values ("-0.0929132");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0484496, 0.0481545, 0.0479779, 0.0480323, 0.0488582, 0.051475, 0.057455");
        }
        fall_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0636415, 0.0632373, 0.0632154, 0.0634705, 0.0643867, 0.0668236, 0.0724868");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.3;
      capacitance : 0.00483618;
      rise_capacitance : 0.00511188;
      fall_capacitance : 0.00456049;
      internal_power () {
        rise_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0509603, 0.0508187, 0.050989, 0.0508975, 0.0515227, 0.0524818, 0.0552773");
        }
        fall_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0499334, 0.0497653, 0.0497306, 0.0499023, 0.0504669, 0.0516387, 0.054722");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0988837, 0.10945, 0.125596, 0.156156, 0.217989, 0.356091, 0.659109", \
            "0.106334, 0.117012, 0.132929, 0.16366, 0.225611, 0.363656, 0.666663", \
            "0.122744, 0.133116, 0.149125, 0.179613, 0.24161, 0.379684, 0.682643", \
            "0.153675, 0.164413, 0.180555, 0.211037, 0.273118, 0.411365, 0.714089", \
            "0.197567, 0.209485, 0.226386, 0.257859, 0.320346, 0.458453, 0.761406", \
            "0.256625, 0.270299, 0.289395, 0.322971, 0.386688, 0.525443, 0.828459", \
            "0.329822, 0.347378, 0.370027, 0.407877, 0.474429, 0.613609, 0.916907" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0302571, 0.0386711, 0.0546496, 0.0915371, 0.176225, 0.373657, 0.812462", \
            "0.030531, 0.0386821, 0.0545954, 0.0915726, 0.176233, 0.373512, 0.812333", \
            "0.0297677, 0.0384034, 0.0548619, 0.0915523, 0.176224, 0.37359, 0.812458", \
            "0.0304755, 0.0391089, 0.0551629, 0.0917546, 0.176302, 0.373833, 0.812513", \
            "0.0361365, 0.0437695, 0.0592778, 0.0943868, 0.177339, 0.373711, 0.812554", \
            "0.0448469, 0.05199, 0.067112, 0.100513, 0.180715, 0.374896, 0.812948", \
            "0.0581777, 0.0663559, 0.0804865, 0.112121, 0.187487, 0.377631, 0.814236" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0924256, 0.105365, 0.125425, 0.165452, 0.249455, 0.438278, 0.853078", \
            "0.100747, 0.113529, 0.133555, 0.173638, 0.257637, 0.44656, 0.861005", \
            "0.11696, 0.129776, 0.149777, 0.189808, 0.273788, 0.4628, 0.877559", \
            "0.14601, 0.15854, 0.17889, 0.219001, 0.30304, 0.492132, 0.906859", \
            "0.185936, 0.199878, 0.220936, 0.261656, 0.345958, 0.534909, 0.949806", \
            "0.241293, 0.256926, 0.28, 0.322266, 0.407342, 0.596569, 1.01133", \
            "0.310314, 0.329832, 0.356727, 0.402949, 0.489602, 0.678778, 1.09379" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0327515, 0.0441075, 0.065547, 0.114774, 0.226731, 0.484675, 1.05376", \
            "0.0324514, 0.0442828, 0.0655476, 0.114821, 0.226732, 0.484196, 1.0541", \
            "0.0327957, 0.0444497, 0.0655638, 0.114873, 0.226804, 0.484234, 1.05397", \
            "0.0346357, 0.0448683, 0.0662246, 0.115104, 0.226677, 0.484137, 1.05372", \
            "0.0387919, 0.0492342, 0.0697101, 0.117257, 0.227539, 0.48434, 1.05407", \
            "0.0460373, 0.0576668, 0.0771454, 0.12221, 0.229703, 0.485598, 1.05382", \
            "0.0608588, 0.0712045, 0.0908534, 0.132825, 0.235393, 0.487082, 1.05513" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0745481, 0.0849873, 0.100583, 0.130685, 0.192506, 0.330481, 0.633281", \
            "0.0819569, 0.0923494, 0.107909, 0.138051, 0.199872, 0.337858, 0.640828", \
            "0.098287, 0.108597, 0.124116, 0.154267, 0.21615, 0.354171, 0.657156", \
            "0.129471, 0.140217, 0.155624, 0.185853, 0.247819, 0.385921, 0.688932", \
            "0.17082, 0.18272, 0.199316, 0.230329, 0.292874, 0.430881, 0.733783", \
            "0.22306, 0.237536, 0.256711, 0.289588, 0.352427, 0.490873, 0.793878", \
            "0.280124, 0.298119, 0.321856, 0.359703, 0.424627, 0.56243, 0.865335" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0268278, 0.0363717, 0.0529869, 0.0905466, 0.175781, 0.37351, 0.812456", \
            "0.0268976, 0.0363367, 0.0530654, 0.0905343, 0.175783, 0.373665, 0.812316", \
            "0.0269932, 0.0364472, 0.0529797, 0.0905438, 0.17578, 0.373653, 0.812286", \
            "0.0293536, 0.0380431, 0.0539738, 0.0910367, 0.175927, 0.37358, 0.812196", \
            "0.0365978, 0.0438332, 0.058879, 0.0942316, 0.177452, 0.373528, 0.812102", \
            "0.0483693, 0.055927, 0.0692004, 0.100813, 0.18058, 0.375592, 0.813198", \
            "0.0657635, 0.0741186, 0.0877023, 0.115293, 0.187576, 0.377203, 0.81492" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.10753, 0.120498, 0.140536, 0.180626, 0.264577, 0.453605, 0.868433", \
            "0.115423, 0.12839, 0.148434, 0.188518, 0.272506, 0.461454, 0.876254", \
            "0.132693, 0.145867, 0.165794, 0.205918, 0.289945, 0.478922, 0.893663", \
            "0.166122, 0.179075, 0.199244, 0.23915, 0.323187, 0.512134, 0.926966", \
            "0.208529, 0.221446, 0.241414, 0.281154, 0.36505, 0.55399, 0.96894", \
            "0.262937, 0.276209, 0.296496, 0.336533, 0.420207, 0.608556, 1.02349", \
            "0.330314, 0.34414, 0.364934, 0.405504, 0.489553, 0.678115, 1.09211" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0328173, 0.0449687, 0.0662341, 0.115025, 0.226576, 0.484756, 1.05396", \
            "0.0327457, 0.0448588, 0.0660504, 0.115027, 0.22658, 0.484764, 1.054", \
            "0.0327584, 0.0445384, 0.0659927, 0.114969, 0.226578, 0.484774, 1.05392", \
            "0.0325594, 0.0446803, 0.0659722, 0.115024, 0.226546, 0.484557, 1.05407", \
            "0.033321, 0.0450141, 0.0659926, 0.114729, 0.22641, 0.484693, 1.05371", \
            "0.0347927, 0.0466023, 0.0672968, 0.115443, 0.225922, 0.483963, 1.05373", \
            "0.0384591, 0.0493043, 0.0694668, 0.116977, 0.227019, 0.483745, 1.05308" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0549162, 0.0549558, 0.0551655, 0.0553747, 0.0556217, 0.0559167, 0.0566483", \
            "0.0546225, 0.0547154, 0.0549454, 0.0551788, 0.0554136, 0.055727, 0.0564095", \
            "0.0545209, 0.0546549, 0.0547422, 0.055028, 0.0552681, 0.0555576, 0.0563181", \
            "0.0545412, 0.0548053, 0.0549855, 0.0552505, 0.0555692, 0.0557973, 0.0564438", \
            "0.0553415, 0.0554952, 0.0554901, 0.0556268, 0.0558732, 0.0561688, 0.0569149", \
            "0.0578156, 0.0577894, 0.0578695, 0.0578943, 0.0580855, 0.0583816, 0.0591685", \
            "0.0634725, 0.0633238, 0.0632777, 0.0633807, 0.0635024, 0.0638033, 0.064589" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0759415, 0.0760779, 0.0762323, 0.0763252, 0.0764953, 0.0769081, 0.0778516", \
            "0.0757251, 0.0758613, 0.0759836, 0.0761237, 0.076371, 0.0768951, 0.0777076", \
            "0.0755971, 0.0756231, 0.0757749, 0.0759701, 0.0762619, 0.0765788, 0.0774617", \
            "0.0758191, 0.0758692, 0.0760002, 0.0761698, 0.076411, 0.0768396, 0.0776445", \
            "0.0765334, 0.0765455, 0.0766815, 0.0767511, 0.0770246, 0.0773893, 0.0783836", \
            "0.0789196, 0.0789676, 0.0789391, 0.0790545, 0.079277, 0.0796709, 0.0805896", \
            "0.0845629, 0.0844757, 0.0844768, 0.0844747, 0.0846286, 0.0850208, 0.0860098" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.00668303, 0.00693886, 0.00698905, 0.00722012, 0.0073583, 0.00757777, 0.00828498", \
            "0.00658859, 0.00680854, 0.00693709, 0.00706256, 0.00702362, 0.00752929, 0.00830994", \
            "0.00636587, 0.0068671, 0.00688297, 0.0070586, 0.00722186, 0.00756721, 0.00813702", \
            "0.00660995, 0.00665782, 0.00680209, 0.00694016, 0.00704594, 0.00727933, 0.00805554", \
            "0.00662399, 0.00662998, 0.00672685, 0.00689, 0.0072791, 0.00722101, 0.00800346", \
            "0.00716111, 0.00711286, 0.00712777, 0.00724136, 0.00739478, 0.00765493, 0.00841398", \
            "0.00813767, 0.00803614, 0.00795985, 0.00800048, 0.00814202, 0.00843421, 0.00913146" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0104956, 0.0104327, 0.0106262, 0.0108159, 0.0107818, 0.011079, 0.0119132", \
            "0.010358, 0.010457, 0.0104836, 0.0105934, 0.0105256, 0.011198, 0.0119829", \
            "0.0102779, 0.0106703, 0.0106746, 0.0107982, 0.0109219, 0.0114, 0.0121085", \
            "0.0106463, 0.0106761, 0.010747, 0.010907, 0.0111408, 0.0116021, 0.0122817", \
            "0.0107464, 0.0106605, 0.0108965, 0.0110058, 0.0113483, 0.0114648, 0.0123291", \
            "0.0113386, 0.0114293, 0.0115016, 0.0116181, 0.0117773, 0.0121861, 0.0129904", \
            "0.0120898, 0.0121254, 0.0121754, 0.0123145, 0.0125439, 0.0128578, 0.0137745" \
          );
        }
      }
    }
    pin (ERROR) {
      direction : "output";
      internal_node : "IE";
      state_function : "IE";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2;
      timing () {
        related_pin : "D";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.25352, 0.264981, 0.282338, 0.314779, 0.375169, 0.506129, 0.860181", \
            "0.261548, 0.273154, 0.290554, 0.323017, 0.383444, 0.514303, 0.868482", \
            "0.278244, 0.2896, 0.306907, 0.339282, 0.399742, 0.530565, 0.884968", \
            "0.308978, 0.320322, 0.33767, 0.370134, 0.430386, 0.561229, 0.915447", \
            "0.349654, 0.361064, 0.378465, 0.410927, 0.471436, 0.602169, 0.956299", \
            "0.406513, 0.4179, 0.43522, 0.467678, 0.527987, 0.658543, 1.01126", \
            "0.479595, 0.490769, 0.508067, 0.540571, 0.60102, 0.731342, 1.08101" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.036457, 0.046191, 0.0632562, 0.0997208, 0.179462, 0.380836, 0.930509", \
            "0.035842, 0.0461084, 0.063321, 0.0995349, 0.179433, 0.380264, 0.930411", \
            "0.0357901, 0.0462037, 0.0633147, 0.0998109, 0.179675, 0.380723, 0.930529", \
            "0.0362869, 0.0461232, 0.0632676, 0.0997408, 0.179748, 0.380937, 0.930402", \
            "0.0361803, 0.0462984, 0.0634329, 0.0998106, 0.179625, 0.380579, 0.930237", \
            "0.036304, 0.0461687, 0.0633232, 0.100232, 0.180048, 0.380304, 0.928034", \
            "0.0364248, 0.0458406, 0.063365, 0.100424, 0.180663, 0.379483, 0.921608" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : falling_edge;
        cell_fall (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.68184, 0.712607, 0.761262, 0.857314, 1.05501, 1.4954, 2.45969", \
            "0.690159, 0.720658, 0.769186, 0.865442, 1.06315, 1.50354, 2.4678", \
            "0.706447, 0.737229, 0.785829, 0.881777, 1.07955, 1.51998, 2.48431", \
            "0.734235, 0.765202, 0.813578, 0.909885, 1.10757, 1.54777, 2.51249", \
            "0.769581, 0.80037, 0.848895, 0.945061, 1.14292, 1.58307, 2.54763", \
            "0.817937, 0.848093, 0.896563, 0.992825, 1.19051, 1.63076, 2.59523", \
            "0.877688, 0.908263, 0.956836, 1.05292, 1.25061, 1.69099, 2.65544" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.103051, 0.129628, 0.177854, 0.287903, 0.539654, 1.12616, 2.42622", \
            "0.10305, 0.129621, 0.177841, 0.287937, 0.539661, 1.12616, 2.42622", \
            "0.103055, 0.129625, 0.177858, 0.287914, 0.539657, 1.12616, 2.42622", \
            "0.103053, 0.129641, 0.178527, 0.288031, 0.539655, 1.12616, 2.42622", \
            "0.103001, 0.129658, 0.177864, 0.287787, 0.539679, 1.12616, 2.42623", \
            "0.105242, 0.130578, 0.178541, 0.288613, 0.53956, 1.12602, 2.42631", \
            "0.102765, 0.129683, 0.177984, 0.287665, 0.539658, 1.12604, 2.42633" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.00957455, 0.00973702, 0.00996481, 0.0101172, 0.010539, 0.0110923, 0.0121919", \
            "0.00963587, 0.00968794, 0.0100001, 0.0102721, 0.010504, 0.0110731, 0.0120711", \
            "0.00950831, 0.00973702, 0.00996277, 0.0101997, 0.010428, 0.010948, 0.0120758", \
            "0.00940955, 0.00976222, 0.00993517, 0.0102088, 0.0102958, 0.0109564, 0.0119488", \
            "0.00971039, 0.00974206, 0.00967621, 0.00986768, 0.0103, 0.01074, 0.011957", \
            "0.00937175, 0.00945766, 0.00964753, 0.00991748, 0.0101947, 0.0106954, 0.0117598", \
            "0.00932207, 0.00945478, 0.00959173, 0.00986624, 0.0101377, 0.0106301, 0.0117178" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0117407, 0.0118362, 0.0120417, 0.0120134, 0.0120083, 0.0122588, 0.012486", \
            "0.0118968, 0.0118611, 0.0118785, 0.0120021, 0.0121479, 0.0122654, 0.0125273", \
            "0.0117967, 0.0118832, 0.0118734, 0.0119864, 0.0121228, 0.0123446, 0.0125641", \
            "0.0117569, 0.0118431, 0.0118305, 0.0119505, 0.0120551, 0.0123665, 0.0125879", \
            "0.0117195, 0.0116755, 0.0118112, 0.0119432, 0.0121404, 0.0121981, 0.0125244", \
            "0.0116819, 0.011722, 0.0117716, 0.0119901, 0.0120187, 0.0123003, 0.0124533", \
            "0.0116472, 0.0117332, 0.0117825, 0.0120188, 0.0120101, 0.0122001, 0.012453" \
          );
        }
      }
    }
  }
}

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
 * The setups are tables over D's transition, taken with CLK's smallest, and
 * the hold a table over CLK's, taken with D's smallest, where each is
 * longest, so that they hold for every transition of the other pin. They hold
 * a load of 0.008 pF on Q and ERROR and are the passing side of a bisection.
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
  lu_table_template (usted_constraint_d_5) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
  }
  lu_table_template (usted_constraint_clk_5) {
    variable_1 : related_pin_transition;
    index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
  }
  cell (usted_tedl_1) {
    area : 170.554;
    cell_leakage_power : 2519.98;
    leakage_power () {
      value : 2406.15;
      when : "!D&!CLK&!Q";
    }
    leakage_power () {
      value : 2462.19;
      when : "D&!CLK&!Q";
    }
    leakage_power () {
      value : 2712.93;
      when : "D&CLK&Q";
    }
    leakage_power () {
      value : 2344.73;
      when : "D&!CLK&Q";
    }
    leakage_power () {
      value : 2416.97;
      when : "!D&!CLK&Q";
    }
    leakage_power () {
      value : 2776.92;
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
      capacitance : 0.00934517;
      rise_capacitance : 0.00935575;
      fall_capacitance : 0.00933458;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (usted_constraint_d_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("0.285156, 0.307656, 0.38331, 0.443783, 0.516381");
        }
        fall_constraint (usted_constraint_d_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("0.362031, 0.386937, 0.458294, 0.513988, 0.586586");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (usted_constraint_clk_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("0.263114, 0.287489, 0.352196, 0.399122, 0.45939");
        }
        fall_constraint (usted_constraint_clk_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("0.186239, 0.210614, 0.272798, 0.319723, 0.378799");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (usted_constraint_d_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("-0.147754, -0.125254, -0.0426074, 0.0243378, 0.110437");
        }
        fall_constraint (usted_constraint_d_5) {
          index_1 ("0.015, 0.075, 0.32, 0.65, 1.3");
          values ("-0.108379, -0.0834727, -0.0131569, 0.0434201, 0.116757");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0470957, 0.046849, 0.04664, 0.0467313, 0.0475849, 0.0501355, 0.0560393");
        }
        fall_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0641349, 0.0638617, 0.0637027, 0.0639289, 0.0648871, 0.0674234, 0.0731232");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 1.3;
      capacitance : 0.00479964;
      rise_capacitance : 0.00509224;
      fall_capacitance : 0.00450704;
      internal_power () {
        rise_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0518792, 0.0517403, 0.0516308, 0.0516788, 0.052085, 0.0532764, 0.0560869");
        }
        fall_power (passive_energy_template_7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          values ("0.0515521, 0.0513978, 0.0512834, 0.0513643, 0.051844, 0.0531881, 0.0561961");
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
            "0.0974373, 0.110207, 0.127795, 0.159532, 0.220437, 0.358403, 0.661295", \
            "0.105187, 0.117944, 0.135329, 0.16706, 0.22802, 0.365851, 0.668844", \
            "0.120951, 0.133677, 0.150924, 0.182883, 0.243944, 0.381814, 0.685112", \
            "0.152897, 0.165619, 0.182818, 0.214863, 0.275682, 0.413947, 0.716681", \
            "0.197281, 0.211343, 0.22999, 0.262787, 0.324237, 0.46224, 0.765387", \
            "0.256913, 0.273393, 0.294894, 0.330155, 0.392853, 0.531454, 0.834625", \
            "0.332162, 0.352238, 0.377946, 0.417915, 0.483375, 0.622457, 0.925951" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.024842, 0.0350257, 0.0521953, 0.0869, 0.170214, 0.370064, 0.809724", \
            "0.0248009, 0.0350597, 0.0523063, 0.0870693, 0.170139, 0.369633, 0.809712", \
            "0.0248627, 0.0350969, 0.0524124, 0.0871102, 0.170177, 0.370098, 0.809322", \
            "0.0255343, 0.0356081, 0.0527387, 0.0873274, 0.170283, 0.369915, 0.809403", \
            "0.0301011, 0.0400938, 0.0568814, 0.0898871, 0.171209, 0.370704, 0.809846", \
            "0.0379059, 0.0484635, 0.0652504, 0.0963116, 0.174583, 0.372137, 0.810218", \
            "0.0502783, 0.0621566, 0.0791466, 0.107581, 0.181055, 0.374516, 0.811516" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.08897, 0.104009, 0.125431, 0.166036, 0.24926, 0.438102, 0.852894", \
            "0.0970185, 0.112048, 0.133625, 0.173969, 0.257423, 0.446376, 0.860972", \
            "0.11289, 0.127858, 0.149855, 0.19029, 0.27358, 0.462459, 0.877327", \
            "0.1428, 0.157868, 0.179368, 0.219589, 0.303228, 0.492212, 0.907003", \
            "0.183263, 0.199711, 0.222404, 0.263831, 0.347271, 0.536208, 0.951233", \
            "0.23899, 0.257998, 0.283236, 0.32628, 0.410682, 0.600001, 1.01472", \
            "0.309515, 0.332577, 0.36244, 0.409275, 0.495747, 0.685122, 1.1002" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0262028, 0.0393225, 0.0613135, 0.108083, 0.218914, 0.479373, 1.04883", \
            "0.0261911, 0.0393368, 0.0613312, 0.107953, 0.21885, 0.478995, 1.04891", \
            "0.0262301, 0.0394164, 0.0611736, 0.108012, 0.219048, 0.479284, 1.0489", \
            "0.0273691, 0.0402073, 0.0618351, 0.108225, 0.219007, 0.479254, 1.04899", \
            "0.0314165, 0.0444628, 0.0652522, 0.110597, 0.219923, 0.479428, 1.04909", \
            "0.038903, 0.0525218, 0.0727686, 0.115513, 0.22236, 0.479529, 1.04921", \
            "0.0511048, 0.0664897, 0.086494, 0.125941, 0.227423, 0.481852, 1.05016" \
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
            "0.0740666, 0.0864046, 0.103631, 0.134971, 0.195725, 0.333567, 0.636613", \
            "0.0819849, 0.0943041, 0.111252, 0.142625, 0.203445, 0.341255, 0.644302", \
            "0.0982849, 0.110522, 0.127455, 0.158792, 0.219591, 0.357457, 0.660516", \
            "0.131187, 0.143632, 0.160286, 0.191762, 0.252831, 0.39078, 0.69383", \
            "0.174489, 0.189006, 0.207453, 0.240143, 0.301669, 0.439587, 0.742703", \
            "0.229546, 0.247572, 0.270164, 0.306018, 0.368522, 0.506994, 0.810021", \
            "0.290989, 0.313512, 0.342144, 0.384652, 0.450447, 0.588588, 0.891606" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0226921, 0.0330777, 0.0504483, 0.0861395, 0.169797, 0.3695, 0.809347", \
            "0.0227038, 0.0330982, 0.0505643, 0.0861155, 0.169792, 0.369444, 0.809354", \
            "0.022703, 0.0331474, 0.0505955, 0.0861586, 0.169799, 0.36945, 0.809394", \
            "0.0247243, 0.0344986, 0.051393, 0.0865244, 0.169909, 0.369425, 0.809566", \
            "0.0317307, 0.0413008, 0.0571431, 0.0901477, 0.1715, 0.370608, 0.80984", \
            "0.0430246, 0.0539362, 0.0692707, 0.0984172, 0.175392, 0.372456, 0.810467", \
            "0.0594511, 0.0726107, 0.0891601, 0.115468, 0.184082, 0.375059, 0.8117" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.10451, 0.119628, 0.141399, 0.181861, 0.265158, 0.454134, 0.869015", \
            "0.112611, 0.127729, 0.149344, 0.189701, 0.272965, 0.462049, 0.876965", \
            "0.129816, 0.144934, 0.166767, 0.20719, 0.290355, 0.479307, 0.894208", \
            "0.163854, 0.178956, 0.200347, 0.240643, 0.324247, 0.513042, 0.92809", \
            "0.207255, 0.222372, 0.243651, 0.283835, 0.367084, 0.55599, 0.971002", \
            "0.262671, 0.278229, 0.299989, 0.340459, 0.423527, 0.611888, 1.02685", \
            "0.331353, 0.347869, 0.370385, 0.411363, 0.494846, 0.683397, 1.09744" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0273059, 0.0402685, 0.061689, 0.108177, 0.218899, 0.479264, 1.04887", \
            "0.0272749, 0.0402323, 0.06163, 0.108181, 0.218918, 0.479361, 1.04883", \
            "0.0271444, 0.0401378, 0.0615626, 0.108162, 0.218906, 0.479306, 1.04883", \
            "0.027092, 0.0400937, 0.0615109, 0.108159, 0.218945, 0.479362, 1.04879", \
            "0.0275329, 0.040327, 0.0615739, 0.108023, 0.218788, 0.479354, 1.04895", \
            "0.0293035, 0.0418719, 0.0627024, 0.10859, 0.218334, 0.478584, 1.04903", \
            "0.0328542, 0.0450012, 0.0652058, 0.110147, 0.21933, 0.478374, 1.04817" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0554281, 0.0555025, 0.0557638, 0.0558572, 0.0561031, 0.0561115, 0.0563181", \
            "0.0552106, 0.0552974, 0.0555407, 0.0556477, 0.0557734, 0.0559398, 0.056078", \
            "0.0549769, 0.0550492, 0.0552537, 0.0554411, 0.0556173, 0.0557488, 0.0559722", \
            "0.0550015, 0.0550376, 0.0554652, 0.0557067, 0.055937, 0.0559309, 0.0560391", \
            "0.0558033, 0.055785, 0.0560567, 0.0561418, 0.0562678, 0.0564126, 0.0565988", \
            "0.0583067, 0.0582185, 0.0584061, 0.0584809, 0.0585409, 0.0585749, 0.0588367", \
            "0.0642091, 0.0640142, 0.0640853, 0.0639925, 0.0639517, 0.0640706, 0.0642184" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0766015, 0.0766804, 0.076878, 0.0769263, 0.0769499, 0.0772256, 0.0771123", \
            "0.0763597, 0.0764321, 0.0766142, 0.0766072, 0.0768547, 0.0769403, 0.0770025", \
            "0.0761683, 0.0762247, 0.0763919, 0.0765674, 0.0766569, 0.0767257, 0.076852", \
            "0.0763043, 0.0763424, 0.076633, 0.0768207, 0.0768685, 0.0768584, 0.0769829", \
            "0.0771702, 0.0771624, 0.077255, 0.0774296, 0.0774518, 0.0775168, 0.077676", \
            "0.0796293, 0.07957, 0.0796285, 0.0796254, 0.0796737, 0.079814, 0.0798876", \
            "0.085393, 0.0852423, 0.0852904, 0.0852011, 0.0851561, 0.0852915, 0.0853513" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.00752233, 0.00761888, 0.00802479, 0.00784853, 0.00797361, 0.00809119, 0.00822809", \
            "0.00750217, 0.00759356, 0.00788907, 0.00801365, 0.00802377, 0.00798823, 0.00830153", \
            "0.00745729, 0.00753704, 0.00759999, 0.00776405, 0.00797577, 0.00784351, 0.00810257", \
            "0.00746377, 0.00749816, 0.00755859, 0.00770429, 0.00783081, 0.00788695, 0.00813929", \
            "0.00768037, 0.00765176, 0.00770643, 0.00772433, 0.00790665, 0.00786475, 0.00806441", \
            "0.00828433, 0.00815912, 0.00814035, 0.00813257, 0.00816753, 0.00820675, 0.00844001", \
            "0.00958825, 0.00930704, 0.00890799, 0.00876977, 0.00878757, 0.00892987, 0.00895013" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0112143, 0.0112291, 0.01129, 0.0113112, 0.0114893, 0.011575, 0.0115233", \
            "0.0112677, 0.0112843, 0.0112977, 0.0117866, 0.0116113, 0.0116043, 0.0116668", \
            "0.0113848, 0.0114129, 0.0114487, 0.0114748, 0.0116943, 0.011639, 0.0116859", \
            "0.0115707, 0.0115956, 0.0115912, 0.0117784, 0.0117482, 0.0118909, 0.0118514", \
            "0.011811, 0.0118333, 0.0117369, 0.0118974, 0.0120782, 0.0121422, 0.0121197", \
            "0.0122571, 0.0122682, 0.0123585, 0.0124256, 0.0124363, 0.0124885, 0.0125278", \
            "0.01309, 0.0130746, 0.0128311, 0.0128802, 0.0130193, 0.013012, 0.0130491" \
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
            "0.324243, 0.328937, 0.335965, 0.348237, 0.371035, 0.4186, 0.520666", \
            "0.332378, 0.337069, 0.344138, 0.356376, 0.379222, 0.426795, 0.528767", \
            "0.348925, 0.353619, 0.360885, 0.373183, 0.395864, 0.443428, 0.545327", \
            "0.379604, 0.384294, 0.390973, 0.403281, 0.425995, 0.473696, 0.575791", \
            "0.420236, 0.424923, 0.431338, 0.443659, 0.466468, 0.513973, 0.615924", \
            "0.476124, 0.480804, 0.487476, 0.499772, 0.522483, 0.570105, 0.67203", \
            "0.548445, 0.553119, 0.559373, 0.571663, 0.594367, 0.642006, 0.744205" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0197116, 0.0228158, 0.0283504, 0.0402273, 0.067657, 0.133224, 0.279649", \
            "0.0196937, 0.0228211, 0.0284928, 0.0402683, 0.0676918, 0.13323, 0.279656", \
            "0.0197131, 0.0228159, 0.0285519, 0.0402747, 0.0676917, 0.133237, 0.279654", \
            "0.0196957, 0.0228222, 0.0283378, 0.0402676, 0.0676392, 0.133241, 0.279545", \
            "0.019708, 0.0228493, 0.0285116, 0.0402241, 0.067636, 0.133232, 0.279641", \
            "0.0196898, 0.0228401, 0.0283381, 0.0402616, 0.0675933, 0.132126, 0.279497", \
            "0.0196883, 0.0228374, 0.0283504, 0.0402697, 0.0676671, 0.133214, 0.279554" \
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
            "0.833897, 0.841714, 0.85582, 0.876408, 0.912207, 0.980728, 1.12099", \
            "0.842086, 0.849899, 0.864168, 0.884757, 0.920455, 0.989023, 1.12945", \
            "0.858545, 0.866364, 0.880422, 0.900927, 0.936808, 1.00534, 1.14581", \
            "0.886751, 0.894565, 0.908272, 0.929174, 0.964843, 1.03315, 1.17398", \
            "0.922358, 0.930173, 0.944012, 0.964616, 1.00033, 1.06873, 1.20952", \
            "0.970573, 0.978383, 0.991908, 1.01251, 1.04824, 1.11664, 1.25757", \
            "1.03083, 1.03866, 1.05262, 1.07322, 1.10877, 1.17748, 1.3179" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0383622, 0.0436394, 0.0525181, 0.0691101, 0.10331, 0.183633, 0.370115", \
            "0.0383619, 0.0436379, 0.0525381, 0.0689489, 0.103312, 0.183813, 0.370124", \
            "0.0383639, 0.0436378, 0.052529, 0.0689491, 0.103192, 0.183802, 0.370079", \
            "0.0383622, 0.0436372, 0.0525827, 0.0689458, 0.103317, 0.183728, 0.370125", \
            "0.0383702, 0.0436383, 0.0524657, 0.0691209, 0.103326, 0.183836, 0.370004", \
            "0.0383632, 0.0436383, 0.0524747, 0.069035, 0.10329, 0.183824, 0.370064", \
            "0.0383644, 0.0436389, 0.0526315, 0.0688802, 0.103244, 0.18384, 0.370164" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0211167, 0.0212034, 0.0215058, 0.0218068, 0.0221353, 0.0226203, 0.0224213", \
            "0.0211025, 0.0211872, 0.0214756, 0.0217713, 0.0221315, 0.0225392, 0.0224227", \
            "0.0210732, 0.0211578, 0.0214306, 0.0217818, 0.0220814, 0.022489, 0.0224138", \
            "0.0210232, 0.02111, 0.0213863, 0.0215256, 0.0219362, 0.0223281, 0.0222485", \
            "0.0209643, 0.0210356, 0.0213628, 0.0216182, 0.0220109, 0.0223317, 0.022243", \
            "0.020895, 0.0209727, 0.0212181, 0.0215, 0.0219005, 0.0222733, 0.0220798", \
            "0.0208537, 0.0209258, 0.0211527, 0.0214257, 0.0218123, 0.0221331, 0.0220978" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template_7x7) {
          index_1 ("0.015, 0.035, 0.075, 0.16, 0.32, 0.65, 1.3");
          index_2 ("0.001, 0.0035, 0.008, 0.018, 0.04, 0.09, 0.2");
          values ( \
            "0.0241424, 0.023918, 0.0239235, 0.0238877, 0.0241025, 0.0244538, 0.0246555", \
            "0.0241356, 0.023912, 0.0239077, 0.0239254, 0.0241766, 0.0243892, 0.0246446", \
            "0.0241301, 0.0239034, 0.0239164, 0.0237999, 0.0241361, 0.0243279, 0.0246215", \
            "0.0241192, 0.0238988, 0.0238536, 0.0238264, 0.0240845, 0.024349, 0.0245337", \
            "0.0241114, 0.0238826, 0.0238351, 0.0238552, 0.0240056, 0.0242787, 0.0244195", \
            "0.0240883, 0.023859, 0.023763, 0.0238173, 0.0240862, 0.0242803, 0.024474", \
            "0.0240866, 0.0238566, 0.0237932, 0.0238102, 0.0240155, 0.0242636, 0.0244706" \
          );
        }
      }
    }
  }
}

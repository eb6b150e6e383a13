/* extraguard Liberty: exg_nand2_2 at corner ss
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_nand2_2.mag netlist/exg_nand2_2.cdl lef/exg_nand2_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_nand2_2_pex.spice (exg_nand2_2)
   models         cornerMOSlv.lib mos_ss, 1.08 V, 125 C
   table indices  as the kit twin sg13g2_nand2_2 in sg13g2_stdcell_slow_1p08V_125C.lib
   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the
                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals
                  the index (within 0.05 %)
   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)
   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %
   internal power energy (pJ) per output edge, on the kit's convention: the mean of the supply side
                  (VDD and the side inputs held high: VDD x the charge they give) and the ground side
                  (VSS and the side inputs held low: VDD x the charge they take), less C_load VDD dV_out / 2;
                  the static currents of the states before and after the edge taken out. By charge
                  conservation: the supply side's energy + VDD Q_pin / 2, less C_load VDD^2 on an output
                  rise (measured on the kit's nand2_2, a21oi_1, xor2_1 netlists against the kit's tables)
   side inputs    a timing and internal_power group per sensitizing state of the other inputs
                  (when, sdf_cond), and an unconditioned group whose every entry is the largest
                  of the states' (non_unate where the states' senses differ); one state: one group
   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);
                  rise_/fall_capacitance the mean over the points of every arc and state from the
                  pin, _range their min and max
   leakage (pW)   DC operating point per input state: VDD I(VDD) + the inputs' V I; cell_leakage_power
                  the mean over the states
   limits         max_capacitance, min_capacitance, max_transition as the kit twin's
*/
library (extraguard_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : extraguard_ss;
  lu_table_template (exg_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (exg_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (exg_nand2_2) {
    area : 47.1744;
    cell_leakage_power : 692.679;
    leakage_power () {
      value : 82.7142;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 198.947;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 198.947;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 2290.11;
      when : "A&B&!Y";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0377926, 0.123185, 0.180193, 0.274326, 0.431719, 0.69391, 1.13092", \
            "0.0694872, 0.167591, 0.225271, 0.319599, 0.477204, 0.739501, 1.17664", \
            "0.0898548, 0.207899, 0.26865, 0.364402, 0.522258, 0.784759, 1.2219", \
            "0.117364, 0.275177, 0.346207, 0.449861, 0.611874, 0.875329, 1.31271", \
            "0.15029, 0.375918, 0.469812, 0.596692, 0.778152, 1.05319, 1.49414", \
            "0.183416, 0.512824, 0.647329, 0.821305, 1.05284, 1.3725, 1.84361", \
            "0.204704, 0.681609, 0.880069, 1.13381, 1.46011, 1.88291, 2.45195" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0264864, 0.145675, 0.227055, 0.361839, 0.587296, 0.963028, 1.58918", \
            "0.0415584, 0.150463, 0.229275, 0.362444, 0.587411, 0.962906, 1.58865", \
            "0.0576562, 0.164352, 0.238762, 0.367186, 0.589029, 0.963294, 1.58872", \
            "0.0856786, 0.200798, 0.270811, 0.390504, 0.601691, 0.967857, 1.58976", \
            "0.13107, 0.274852, 0.346391, 0.460977, 0.656558, 1.00123, 1.60451", \
            "0.201852, 0.404958, 0.490525, 0.612964, 0.805386, 1.1253, 1.68706", \
            "0.31258, 0.61624, 0.734719, 0.889666, 1.10599, 1.43156, 1.96123" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.067975, 0.242271, 0.359037, 0.552033, 0.875138, 1.41359, 2.31096", \
            "0.102034, 0.284525, 0.402071, 0.595606, 0.919084, 1.45785, 2.35548", \
            "0.128374, 0.324863, 0.443725, 0.637779, 0.961536, 1.50045, 2.39806", \
            "0.16871, 0.39822, 0.523558, 0.721352, 1.04633, 1.58566, 2.48351", \
            "0.226319, 0.519759, 0.663332, 0.877181, 1.21262, 1.75572, 2.65441", \
            "0.305333, 0.706538, 0.886894, 1.14038, 1.51305, 2.08308, 2.99372", \
            "0.418298, 0.979777, 1.2236, 1.55163, 2.00682, 2.65808, 3.63362" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0437686, 0.271391, 0.426498, 0.682953, 1.11215, 1.8277, 3.0208", \
            "0.053012, 0.272929, 0.427001, 0.683051, 1.11208, 1.82777, 3.01991", \
            "0.0651395, 0.280269, 0.430924, 0.684322, 1.11229, 1.82758, 3.02077", \
            "0.0883459, 0.305488, 0.44978, 0.695245, 1.11689, 1.82847, 3.02067", \
            "0.129141, 0.365224, 0.50652, 0.741185, 1.1459, 1.84208, 3.02434", \
            "0.198205, 0.480708, 0.628199, 0.861811, 1.25115, 1.91469, 3.0613", \
            "0.313914, 0.680256, 0.851975, 1.10408, 1.49887, 2.14333, 3.23466" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0378125, 0.123231, 0.180237, 0.274403, 0.431854, 0.69412, 1.13124", \
            "0.0695075, 0.167622, 0.225316, 0.319668, 0.477319, 0.739661, 1.17694", \
            "0.0898791, 0.207931, 0.268694, 0.364469, 0.522364, 0.784936, 1.22219", \
            "0.117385, 0.275216, 0.346263, 0.449925, 0.611975, 0.875496, 1.31299", \
            "0.150304, 0.375941, 0.46982, 0.596767, 0.778252, 1.05335, 1.4944", \
            "0.183406, 0.512803, 0.647367, 0.821407, 1.05295, 1.37266, 1.84388", \
            "0.204717, 0.681784, 0.880209, 1.13397, 1.46019, 1.88311, 2.45223" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0264802, 0.145715, 0.227184, 0.361871, 0.587449, 0.963304, 1.58956", \
            "0.0415601, 0.15051, 0.229361, 0.362519, 0.58754, 0.963285, 1.58889", \
            "0.0576713, 0.164397, 0.238831, 0.367292, 0.589207, 0.963511, 1.58899", \
            "0.0856664, 0.200786, 0.270803, 0.390604, 0.601852, 0.968096, 1.59028", \
            "0.131079, 0.274758, 0.346275, 0.460697, 0.656707, 1.00148, 1.60494", \
            "0.201805, 0.404879, 0.490429, 0.61337, 0.805306, 1.12553, 1.68745", \
            "0.312614, 0.616309, 0.734643, 0.889953, 1.1064, 1.4319, 1.96137" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0679721, 0.242262, 0.359027, 0.552024, 0.87513, 1.41358, 2.31095", \
            "0.102024, 0.284521, 0.402066, 0.595601, 0.919078, 1.45784, 2.35548", \
            "0.128362, 0.324862, 0.443724, 0.637778, 0.961535, 1.50045, 2.39805", \
            "0.168699, 0.398222, 0.523562, 0.721357, 1.04634, 1.58567, 2.48352", \
            "0.226305, 0.519758, 0.663314, 0.877193, 1.21264, 1.75573, 2.65442", \
            "0.305347, 0.70657, 0.886961, 1.14036, 1.51315, 2.08311, 2.99375", \
            "0.418298, 0.979824, 1.22363, 1.5516, 2.00694, 2.65817, 3.63368" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0437609, 0.271384, 0.426494, 0.682956, 1.11212, 1.82773, 3.02079", \
            "0.0530115, 0.272936, 0.427002, 0.683051, 1.1121, 1.82777, 3.01986", \
            "0.0651349, 0.280272, 0.430922, 0.684316, 1.1123, 1.82758, 3.02077", \
            "0.0883377, 0.305535, 0.449783, 0.695247, 1.11688, 1.82847, 3.02067", \
            "0.129149, 0.36508, 0.506409, 0.741185, 1.1459, 1.84207, 3.02434", \
            "0.198194, 0.480531, 0.628188, 0.861821, 1.25107, 1.91469, 3.06128", \
            "0.313844, 0.680012, 0.85181, 1.10408, 1.49878, 2.14295, 3.23465" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00501559, 0.00537427, 0.00540291, 0.00542838, 0.00545215, 0.00547409, 0.00549349", \
            "0.00441969, 0.00511271, 0.00521959, 0.00530671, 0.00537461, 0.00542435, 0.00546105", \
            "0.00434443, 0.00497109, 0.00511352, 0.00522261, 0.00531534, 0.00538619, 0.00543626", \
            "0.00447367, 0.0048317, 0.00498498, 0.00512738, 0.00523395, 0.00531835, 0.00539206", \
            "0.00503492, 0.00487758, 0.00495441, 0.0050664, 0.00518578, 0.0052747, 0.00532066", \
            "0.00650703, 0.00553398, 0.00538723, 0.00531409, 0.00531128, 0.0053482, 0.00538797", \
            "0.00990652, 0.00768794, 0.00711868, 0.00660617, 0.00620151, 0.00593014, 0.00577231" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00853676, 0.00899031, 0.00900064, 0.009003, 0.00900213, 0.0090003, 0.00899825", \
            "0.0078143, 0.00860204, 0.00873193, 0.00882563, 0.00888939, 0.00893039, 0.0089548", \
            "0.00771139, 0.00838716, 0.00855923, 0.00870279, 0.00880648, 0.00887616, 0.00892073", \
            "0.00777144, 0.00816595, 0.00834595, 0.00851555, 0.00867135, 0.00878409, 0.00886004", \
            "0.00816126, 0.00810245, 0.00820674, 0.00835456, 0.00850378, 0.00864971, 0.00876849", \
            "0.00929977, 0.00855723, 0.00846846, 0.0084513, 0.00850674, 0.008587, 0.00866714", \
            "0.0123001, 0.0103328, 0.00988462, 0.00948749, 0.00918665, 0.00900636, 0.00891453" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00503389, 0.0053769, 0.00540462, 0.0054295, 0.00545319, 0.00547509, 0.00549391", \
            "0.00442416, 0.00511522, 0.00522134, 0.00530853, 0.0053758, 0.0054255, 0.00546163", \
            "0.00434655, 0.00497333, 0.00511533, 0.00522391, 0.00531655, 0.00538736, 0.00543688", \
            "0.00447535, 0.00483329, 0.00498659, 0.00512863, 0.00523517, 0.00531898, 0.00539269", \
            "0.00503614, 0.00487873, 0.0049555, 0.00506757, 0.00518695, 0.00527588, 0.00532134", \
            "0.00650788, 0.00553453, 0.00538796, 0.00531461, 0.00531183, 0.00534932, 0.00538858", \
            "0.00990661, 0.00768847, 0.00711909, 0.00660712, 0.00620251, 0.00593065, 0.00577331" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.008538, 0.00899051, 0.00900067, 0.0090034, 0.00900253, 0.00900068, 0.00899811", \
            "0.00781326, 0.00860219, 0.00873209, 0.00882599, 0.00888976, 0.00893021, 0.00895463", \
            "0.00770983, 0.00838736, 0.00855942, 0.00870269, 0.00880638, 0.00887661, 0.00892118", \
            "0.00776966, 0.00816631, 0.00834621, 0.00851613, 0.0086719, 0.00878466, 0.00886057", \
            "0.00816031, 0.00810238, 0.00820674, 0.00835542, 0.00850461, 0.00865048, 0.00876928", \
            "0.00929857, 0.00855697, 0.00846888, 0.00844941, 0.00850915, 0.00858885, 0.0086688", \
            "0.0122994, 0.0103322, 0.00988456, 0.00948818, 0.00918602, 0.00900457, 0.00891667" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0085138;
      rise_capacitance : 0.00864816;
      rise_capacitance_range (0.0074271, 0.0109538);
      fall_capacitance : 0.00837944;
      fall_capacitance_range (0.00728526, 0.0106406);
    }
    pin (B) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00854105;
      rise_capacitance : 0.00867599;
      rise_capacitance_range (0.00745472, 0.0109831);
      fall_capacitance : 0.00840612;
      fall_capacitance_range (0.00731144, 0.0106697);
    }
  }
}

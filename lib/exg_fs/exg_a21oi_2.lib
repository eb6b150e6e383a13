/* extraguard Liberty: exg_a21oi_2 at corner fs
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_a21oi_2.mag netlist/exg_a21oi_2.cdl lef/exg_a21oi_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_a21oi_2_pex.spice (exg_a21oi_2)
   models         cornerMOSlv.lib mos_fs, 1.2 V, 25 C
   table indices  as the kit twin sg13g2_a21oi_2 in sg13g2_stdcell_typ_1p20V_25C.lib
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
library (extraguard_fs) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_fs) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_fs;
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
  cell (exg_a21oi_2) {
    area : 61.6896;
    cell_leakage_power : 236.483;
    leakage_power () {
      value : 227.378;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 112.044;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 362.439;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 197.821;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 266.909;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 197.821;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 263.975;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 263.475;
      when : "A1&A2&B1&!Y";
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
      function : "!((A1&A2)|B1)";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      min_capacitance : 0.001;
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0529069, 0.180898, 0.265782, 0.40587, 0.640179, 1.03049, 1.68087", \
            "0.0807578, 0.217084, 0.302783, 0.443509, 0.678317, 1.06896, 1.71972", \
            "0.100858, 0.252599, 0.34012, 0.481477, 0.716562, 1.1075, 1.75843", \
            "0.130479, 0.314805, 0.410188, 0.556736, 0.793732, 1.18502, 1.83605", \
            "0.173674, 0.411534, 0.526502, 0.691988, 0.942862, 1.34028, 1.99229", \
            "0.237786, 0.550821, 0.699939, 0.906162, 1.19946, 1.63108, 2.30144", \
            "0.335371, 0.748891, 0.94608, 1.21743, 1.59231, 2.11311, 2.86235" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0458239, 0.218396, 0.335935, 0.530261, 0.85541, 1.39811, 2.30232", \
            "0.0596175, 0.221176, 0.33691, 0.530417, 0.855507, 1.39812, 2.3022", \
            "0.074794, 0.231883, 0.343174, 0.533151, 0.856434, 1.39773, 2.30139", \
            "0.0998385, 0.263636, 0.368953, 0.549618, 0.863633, 1.40035, 2.30246", \
            "0.138928, 0.329535, 0.435573, 0.608547, 0.905143, 1.42119, 2.30943", \
            "0.201033, 0.441344, 0.562305, 0.742805, 1.03223, 1.51919, 2.3658", \
            "0.302887, 0.614764, 0.767385, 0.982229, 1.29742, 1.78446, 2.58774" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0374414, 0.113197, 0.163721, 0.247156, 0.386855, 0.61958, 1.00744", \
            "0.0608773, 0.151987, 0.204127, 0.28821, 0.428103, 0.660906, 1.04872", \
            "0.0743269, 0.183876, 0.240502, 0.327683, 0.468772, 0.701815, 1.08978", \
            "0.0912973, 0.233072, 0.300492, 0.398, 0.546865, 0.783427, 1.17202", \
            "0.109971, 0.301266, 0.388639, 0.508844, 0.680675, 0.935865, 1.33449", \
            "0.125305, 0.38691, 0.505606, 0.665294, 0.883331, 1.18697, 1.62805", \
            "0.125261, 0.483875, 0.647003, 0.865949, 1.16045, 1.55532, 2.09516" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0262991, 0.125854, 0.194265, 0.307218, 0.496711, 0.812304, 1.33827", \
            "0.0414068, 0.13419, 0.199058, 0.30946, 0.497187, 0.812085, 1.33804", \
            "0.0554911, 0.150573, 0.212682, 0.318483, 0.501774, 0.813284, 1.33846", \
            "0.0789311, 0.185455, 0.247493, 0.349007, 0.523478, 0.825419, 1.34249", \
            "0.116408, 0.249165, 0.316877, 0.42071, 0.589743, 0.876459, 1.37193", \
            "0.176731, 0.353629, 0.436753, 0.554814, 0.733489, 1.01684, 1.4884", \
            "0.275686, 0.518431, 0.628721, 0.779456, 0.991101, 1.2993, 1.77701" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0647113, 0.191782, 0.276735, 0.416869, 0.651217, 1.04152, 1.69181", \
            "0.0958515, 0.228872, 0.314286, 0.454787, 0.689394, 1.07989, 1.7304", \
            "0.119918, 0.265327, 0.352219, 0.493167, 0.727856, 1.11856, 1.76913", \
            "0.156068, 0.32975, 0.423656, 0.569228, 0.805614, 1.19638, 1.84708", \
            "0.208498, 0.430814, 0.542998, 0.706385, 0.955811, 1.35233, 2.0037", \
            "0.285621, 0.577356, 0.722005, 0.924511, 1.21489, 1.64454, 2.31363", \
            "0.402781, 0.78645, 0.97731, 1.24282, 1.61275, 2.12982, 2.87639" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0567562, 0.230167, 0.347952, 0.542596, 0.8681, 1.41045, 2.31475", \
            "0.0681805, 0.232646, 0.348741, 0.542782, 0.868197, 1.41043, 2.31449", \
            "0.0830475, 0.242638, 0.354726, 0.54505, 0.86875, 1.41047, 2.31435", \
            "0.109056, 0.273208, 0.37954, 0.56114, 0.8762, 1.4129, 2.31472", \
            "0.149919, 0.338559, 0.444957, 0.618973, 0.916566, 1.43357, 2.32203", \
            "0.212237, 0.450992, 0.571537, 0.752218, 1.04236, 1.53037, 2.37764", \
            "0.309716, 0.624444, 0.776859, 0.991651, 1.30674, 1.79435, 2.59873" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.043383, 0.118546, 0.169037, 0.25246, 0.392121, 0.624821, 1.01268", \
            "0.0681457, 0.153277, 0.204987, 0.28901, 0.428982, 0.661854, 1.0497", \
            "0.0834908, 0.181596, 0.236399, 0.322658, 0.463638, 0.696869, 1.08506", \
            "0.103112, 0.227183, 0.289745, 0.383338, 0.529941, 0.766041, 1.15504", \
            "0.12316, 0.2936, 0.372087, 0.482793, 0.646051, 0.895631, 1.29243", \
            "0.137145, 0.379893, 0.486799, 0.630559, 0.830069, 1.11555, 1.54313", \
            "0.137177, 0.479068, 0.629852, 0.82917, 1.09526, 1.45437, 1.95688" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0257985, 0.125897, 0.194261, 0.307307, 0.496725, 0.812268, 1.33826", \
            "0.0345343, 0.130662, 0.196998, 0.308597, 0.496987, 0.812093, 1.33802", \
            "0.0445866, 0.141162, 0.205517, 0.314074, 0.499706, 0.812758, 1.33833", \
            "0.0640765, 0.165487, 0.22899, 0.333997, 0.513511, 0.820414, 1.34055", \
            "0.099614, 0.214887, 0.280093, 0.384657, 0.558285, 0.853704, 1.3594", \
            "0.161566, 0.30437, 0.377427, 0.487661, 0.663017, 0.951319, 1.43719", \
            "0.260173, 0.453706, 0.545721, 0.675528, 0.867023, 1.16307, 1.64326" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b1 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A1 * !A2)";
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0770237, 0.204089, 0.289065, 0.429177, 0.663563, 1.05394, 1.70427", \
            "0.108765, 0.238624, 0.324012, 0.46452, 0.699205, 1.08981, 1.74037", \
            "0.132223, 0.269034, 0.355327, 0.496249, 0.73113, 1.12197, 1.77264", \
            "0.167705, 0.323049, 0.413726, 0.557667, 0.79388, 1.18513, 1.8361", \
            "0.217461, 0.410952, 0.514063, 0.669767, 0.914685, 1.31016, 1.96232", \
            "0.287521, 0.544015, 0.671947, 0.855541, 1.12837, 1.54605, 2.21081", \
            "0.398323, 0.740543, 0.908444, 1.14209, 1.47333, 1.95169, 2.66852" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0567113, 0.230207, 0.348, 0.542383, 0.868247, 1.41013, 2.31462", \
            "0.0619812, 0.231351, 0.348418, 0.542529, 0.868276, 1.41015, 2.31429", \
            "0.070738, 0.236659, 0.351433, 0.543769, 0.868419, 1.41055, 2.31443", \
            "0.0894913, 0.255073, 0.365945, 0.552954, 0.87239, 1.41195, 2.31484", \
            "0.125927, 0.299441, 0.408432, 0.588844, 0.896843, 1.42368, 2.31817", \
            "0.190523, 0.386267, 0.49959, 0.67969, 0.978322, 1.48412, 2.35223", \
            "0.29204, 0.534509, 0.66401, 0.859297, 1.16437, 1.66019, 2.49328" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0295556, 0.0710301, 0.0980724, 0.142495, 0.216658, 0.340043, 0.545329", \
            "0.0573843, 0.113651, 0.143716, 0.190106, 0.265038, 0.388589, 0.594076", \
            "0.0740663, 0.145608, 0.180863, 0.232288, 0.311129, 0.436489, 0.642251", \
            "0.0962139, 0.193718, 0.239068, 0.30194, 0.392338, 0.527119, 0.738012", \
            "0.122369, 0.260151, 0.322856, 0.406836, 0.52151, 0.681291, 0.914002", \
            "0.148218, 0.343882, 0.433586, 0.552276, 0.709616, 0.918595, 1.2034", \
            "0.164031, 0.438625, 0.567054, 0.737846, 0.963025, 1.25541, 1.63736" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.025264, 0.080598, 0.117686, 0.179258, 0.282721, 0.454869, 0.742192", \
            "0.0446064, 0.0949666, 0.128676, 0.186224, 0.285973, 0.456164, 0.74271", \
            "0.0616344, 0.114152, 0.147381, 0.202537, 0.297714, 0.462406, 0.744686", \
            "0.0899024, 0.150865, 0.185989, 0.241426, 0.333048, 0.489452, 0.760654", \
            "0.134974, 0.214707, 0.255798, 0.316997, 0.411939, 0.564292, 0.821768", \
            "0.205413, 0.31913, 0.373344, 0.448806, 0.557707, 0.720828, 0.977554", \
            "0.316244, 0.484076, 0.56138, 0.665437, 0.805815, 1.00061, 1.2834" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * A2)";
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0643342, 0.190421, 0.275184, 0.415165, 0.649421, 1.03972, 1.69011", \
            "0.0947374, 0.224812, 0.310031, 0.45046, 0.685043, 1.07556, 1.72624", \
            "0.115941, 0.254918, 0.341245, 0.482091, 0.716959, 1.10776, 1.7586", \
            "0.146634, 0.307792, 0.399078, 0.543319, 0.779602, 1.17093, 1.8219", \
            "0.187828, 0.392909, 0.497674, 0.654536, 0.900059, 1.29584, 1.94818", \
            "0.24571, 0.520735, 0.651859, 0.837904, 1.11247, 1.53119, 2.19653", \
            "0.342065, 0.709417, 0.882114, 1.11998, 1.45445, 1.93513, 2.65348" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0457793, 0.218401, 0.335954, 0.530309, 0.855507, 1.39807, 2.3023", \
            "0.0521428, 0.219731, 0.336453, 0.530377, 0.855555, 1.39811, 2.30215", \
            "0.061279, 0.225595, 0.339781, 0.531863, 0.856145, 1.39781, 2.30135", \
            "0.0801876, 0.244791, 0.354995, 0.541329, 0.860472, 1.39911, 2.30251", \
            "0.116631, 0.289955, 0.398304, 0.578268, 0.88528, 1.41151, 2.3057", \
            "0.18145, 0.377074, 0.490411, 0.669854, 0.968133, 1.47276, 2.34021", \
            "0.281154, 0.524464, 0.654579, 0.849451, 1.15449, 1.6501, 2.48219" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0293425, 0.0707676, 0.0977466, 0.142076, 0.216076, 0.339211, 0.544156", \
            "0.0569466, 0.113317, 0.143373, 0.189696, 0.264495, 0.38777, 0.592842", \
            "0.073391, 0.145163, 0.180414, 0.231819, 0.310555, 0.435706, 0.64111", \
            "0.0950593, 0.193012, 0.238407, 0.30127, 0.39164, 0.526266, 0.736846", \
            "0.12022, 0.258884, 0.321708, 0.405744, 0.52044, 0.680188, 0.912684", \
            "0.14398, 0.341287, 0.431298, 0.550252, 0.707811, 0.916816, 1.20157", \
            "0.15509, 0.433166, 0.562284, 0.733756, 0.959368, 1.25217, 1.63445" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0201253, 0.0737257, 0.110953, 0.172708, 0.276157, 0.448595, 0.73575", \
            "0.0356767, 0.0878809, 0.121877, 0.179604, 0.27948, 0.449563, 0.736208", \
            "0.0493566, 0.106378, 0.140211, 0.195799, 0.291174, 0.456047, 0.73823", \
            "0.0724894, 0.141421, 0.177821, 0.234106, 0.326295, 0.482952, 0.754005", \
            "0.109698, 0.202223, 0.245542, 0.308196, 0.404301, 0.55746, 0.815234", \
            "0.168301, 0.301462, 0.359172, 0.437315, 0.548178, 0.712757, 0.970578", \
            "0.261343, 0.458204, 0.540887, 0.649023, 0.793202, 0.990493, 1.27487" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b0)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2)";
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0566121, 0.154109, 0.2196, 0.327766, 0.508741, 0.810216, 1.31259", \
            "0.0888276, 0.19219, 0.258233, 0.366792, 0.548052, 0.849723, 1.3524", \
            "0.111083, 0.226075, 0.294068, 0.403533, 0.585078, 0.887162, 1.39", \
            "0.142661, 0.284035, 0.358941, 0.473903, 0.658466, 0.961303, 1.46453", \
            "0.184111, 0.37415, 0.465515, 0.597071, 0.795648, 1.10706, 1.61318", \
            "0.241427, 0.50478, 0.625986, 0.79226, 1.02758, 1.37174, 1.90028", \
            "0.336121, 0.692543, 0.858048, 1.08158, 1.38657, 1.80696, 2.40751" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0384675, 0.169683, 0.259039, 0.406811, 0.654178, 1.06586, 1.75237", \
            "0.0468085, 0.172153, 0.259994, 0.407103, 0.654258, 1.06597, 1.75257", \
            "0.0580836, 0.1809, 0.265894, 0.409711, 0.654789, 1.06661, 1.75369", \
            "0.0803132, 0.205922, 0.287359, 0.425202, 0.662972, 1.06933, 1.75306", \
            "0.12075, 0.259297, 0.341402, 0.474948, 0.700894, 1.09134, 1.76322", \
            "0.190096, 0.356369, 0.446616, 0.584541, 0.807701, 1.17909, 1.81982", \
            "0.295132, 0.512226, 0.624072, 0.785251, 1.0258, 1.40086, 2.01389" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0317767, 0.0728374, 0.099773, 0.144076, 0.218043, 0.341125, 0.54604", \
            "0.0607755, 0.115691, 0.145559, 0.191769, 0.266512, 0.389774, 0.594817", \
            "0.0784547, 0.147946, 0.182858, 0.23403, 0.31262, 0.437702, 0.643076", \
            "0.10215, 0.1966, 0.241403, 0.303831, 0.393899, 0.528336, 0.738825", \
            "0.130462, 0.263899, 0.325762, 0.409069, 0.523185, 0.682522, 0.914776", \
            "0.158915, 0.348903, 0.437346, 0.554958, 0.711473, 0.919796, 1.20402", \
            "0.176944, 0.445211, 0.571988, 0.741164, 0.965079, 1.25646, 1.63774" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0212061, 0.0751203, 0.11234, 0.174182, 0.277687, 0.450048, 0.737192", \
            "0.036552, 0.0889258, 0.123036, 0.1809, 0.280825, 0.451117, 0.737771", \
            "0.0503032, 0.107312, 0.14132, 0.196949, 0.292446, 0.457388, 0.739635", \
            "0.0735881, 0.142365, 0.17871, 0.235067, 0.327392, 0.484224, 0.755487", \
            "0.111108, 0.203143, 0.24643, 0.309016, 0.40532, 0.558545, 0.816443", \
            "0.169954, 0.302024, 0.359746, 0.438138, 0.549144, 0.713736, 0.971627", \
            "0.26303, 0.45779, 0.540781, 0.648979, 0.7935, 0.991043, 1.27567" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0770237, 0.204089, 0.289065, 0.429177, 0.663563, 1.05394, 1.70427", \
            "0.108765, 0.238624, 0.324012, 0.46452, 0.699205, 1.08981, 1.74037", \
            "0.132223, 0.269034, 0.355327, 0.496249, 0.73113, 1.12197, 1.77264", \
            "0.167705, 0.323049, 0.413726, 0.557667, 0.79388, 1.18513, 1.8361", \
            "0.217461, 0.410952, 0.514063, 0.669767, 0.914685, 1.31016, 1.96232", \
            "0.287521, 0.544015, 0.671947, 0.855541, 1.12837, 1.54605, 2.21081", \
            "0.398323, 0.740543, 0.908444, 1.14209, 1.47333, 1.95169, 2.66852" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0567113, 0.230207, 0.348, 0.542383, 0.868247, 1.41013, 2.31462", \
            "0.0619812, 0.231351, 0.348418, 0.542529, 0.868276, 1.41015, 2.31429", \
            "0.070738, 0.236659, 0.351433, 0.543769, 0.868419, 1.41055, 2.31443", \
            "0.0894913, 0.255073, 0.365945, 0.552954, 0.87239, 1.41195, 2.31484", \
            "0.125927, 0.299441, 0.408432, 0.588844, 0.896843, 1.42368, 2.31817", \
            "0.190523, 0.386267, 0.49959, 0.67969, 0.978322, 1.48412, 2.35223", \
            "0.295132, 0.534509, 0.66401, 0.859297, 1.16437, 1.66019, 2.49328" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0317767, 0.0728374, 0.099773, 0.144076, 0.218043, 0.341125, 0.54604", \
            "0.0607755, 0.115691, 0.145559, 0.191769, 0.266512, 0.389774, 0.594817", \
            "0.0784547, 0.147946, 0.182858, 0.23403, 0.31262, 0.437702, 0.643076", \
            "0.10215, 0.1966, 0.241403, 0.303831, 0.393899, 0.528336, 0.738825", \
            "0.130462, 0.263899, 0.325762, 0.409069, 0.523185, 0.682522, 0.914776", \
            "0.158915, 0.348903, 0.437346, 0.554958, 0.711473, 0.919796, 1.20402", \
            "0.176944, 0.445211, 0.571988, 0.741164, 0.965079, 1.25646, 1.63774" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.025264, 0.080598, 0.117686, 0.179258, 0.282721, 0.454869, 0.742192", \
            "0.0446064, 0.0949666, 0.128676, 0.186224, 0.285973, 0.456164, 0.74271", \
            "0.0616344, 0.114152, 0.147381, 0.202537, 0.297714, 0.462406, 0.744686", \
            "0.0899024, 0.150865, 0.185989, 0.241426, 0.333048, 0.489452, 0.760654", \
            "0.134974, 0.214707, 0.255798, 0.316997, 0.411939, 0.564292, 0.821768", \
            "0.205413, 0.31913, 0.373344, 0.448806, 0.557707, 0.720828, 0.977554", \
            "0.316244, 0.484076, 0.56138, 0.665437, 0.805815, 1.00061, 1.2834" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00934003, 0.01034, 0.0104223, 0.0104737, 0.010504, 0.010521, 0.0105282", \
            "0.0085232, 0.00958772, 0.009874, 0.0101092, 0.0102821, 0.0103995, 0.0104733", \
            "0.00864984, 0.00927118, 0.00956082, 0.00984624, 0.0100922, 0.0102713, 0.0103915", \
            "0.00932261, 0.00920193, 0.00936662, 0.00959882, 0.00984553, 0.0100827, 0.0102617", \
            "0.0111562, 0.00996809, 0.00980683, 0.00976979, 0.00984114, 0.0099647, 0.0101356", \
            "0.0154802, 0.0126923, 0.0119803, 0.0113413, 0.0108604, 0.0105655, 0.0104076", \
            "0.0250365, 0.0197916, 0.0181821, 0.0165085, 0.0148867, 0.0134871, 0.0123968" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00919155, 0.0098422, 0.00988393, 0.00990851, 0.00992246, 0.00992887, 0.00993013", \
            "0.00832524, 0.00944426, 0.00963972, 0.00979692, 0.00990618, 0.00997449, 0.0100152", \
            "0.00829327, 0.00918911, 0.00944299, 0.00964128, 0.00979493, 0.00991219, 0.0099822", \
            "0.00878584, 0.00904121, 0.00926494, 0.00949074, 0.00967375, 0.00978816, 0.0099122", \
            "0.0104258, 0.00953237, 0.00951496, 0.00958968, 0.00970914, 0.00982222, 0.00983974", \
            "0.0145076, 0.0118113, 0.0112417, 0.0107967, 0.0105065, 0.0103473, 0.0102437", \
            "0.0236494, 0.0182746, 0.0167177, 0.0152039, 0.0138485, 0.0127554, 0.0119403" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0100608, 0.010605, 0.0106793, 0.0107428, 0.0107996, 0.01085, 0.0108965", \
            "0.00936888, 0.0100978, 0.0102891, 0.010455, 0.0105903, 0.0106966, 0.0107794", \
            "0.00947258, 0.00993039, 0.0101165, 0.0103077, 0.010481, 0.0106193, 0.0107267", \
            "0.0100969, 0.0100004, 0.0100913, 0.0102243, 0.0103728, 0.0105326, 0.0106635", \
            "0.0118456, 0.0108538, 0.0106725, 0.0105747, 0.0105505, 0.0105717, 0.0106587", \
            "0.0159804, 0.0136395, 0.0129443, 0.0122914, 0.0117567, 0.0113706, 0.0111063", \
            "0.0250555, 0.020829, 0.0192819, 0.0176147, 0.0159623, 0.0144999, 0.0133132" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0138262, 0.0142787, 0.0143077, 0.0143242, 0.0143334, 0.0143373, 0.0143365", \
            "0.0129365, 0.0139601, 0.0141232, 0.0142547, 0.0143451, 0.0144012, 0.0144337", \
            "0.0127138, 0.0136827, 0.0139207, 0.0141004, 0.0142356, 0.0143414, 0.0144023", \
            "0.0127608, 0.0133867, 0.013644, 0.0138931, 0.0140843, 0.0141974, 0.0143207", \
            "0.0135908, 0.0134568, 0.0135882, 0.0137775, 0.0139809, 0.0141482, 0.0141983", \
            "0.0166234, 0.0148955, 0.0146181, 0.0144491, 0.0143931, 0.0144114, 0.0144289", \
            "0.0247161, 0.0200932, 0.018885, 0.0177818, 0.0168568, 0.016153, 0.0156481" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "(A1 * !A2)";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0150461, 0.0156457, 0.0157399, 0.0158199, 0.0158901, 0.0159531, 0.0160104", \
            "0.0145506, 0.0151939, 0.0153858, 0.0155628, 0.0157148, 0.0158388, 0.0159375", \
            "0.0144641, 0.0149926, 0.015182, 0.0153868, 0.0155825, 0.0157452, 0.0158754", \
            "0.0145098, 0.0148437, 0.015003, 0.0151878, 0.0153854, 0.0155934, 0.0157688", \
            "0.0151454, 0.0150506, 0.0150903, 0.01518, 0.0153081, 0.0154486, 0.0156314", \
            "0.0179559, 0.0165995, 0.0163033, 0.0160565, 0.0158965, 0.0158002, 0.0157672", \
            "0.0263532, 0.0222986, 0.0211143, 0.0199526, 0.0188712, 0.0179863, 0.0172744" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0157671, 0.0161367, 0.0162064, 0.0162738, 0.0163391, 0.0163963, 0.0164703", \
            "0.0152457, 0.015791, 0.0159091, 0.0160092, 0.0161139, 0.0162153, 0.0162813", \
            "0.0152633, 0.0157046, 0.0158396, 0.0159629, 0.0160571, 0.0161412, 0.0162309", \
            "0.0157674, 0.0157976, 0.0158851, 0.0159871, 0.0160813, 0.0161557, 0.0161782", \
            "0.0174036, 0.0165682, 0.0164454, 0.0163756, 0.0163443, 0.0163519, 0.016366", \
            "0.0214655, 0.0192104, 0.0185739, 0.0180117, 0.0175268, 0.0171879, 0.0169734", \
            "0.0305328, 0.0263267, 0.0247784, 0.0231369, 0.021547, 0.0202339, 0.0191614" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "(!A1 * A2)";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0141532, 0.0146438, 0.0146906, 0.0147187, 0.0147347, 0.0147432, 0.0147455", \
            "0.0135972, 0.0141561, 0.0143133, 0.0144491, 0.0145534, 0.0146262, 0.0146716", \
            "0.0134907, 0.0139429, 0.0141009, 0.0142658, 0.0144164, 0.0145299, 0.0146086", \
            "0.0135261, 0.0137775, 0.0139091, 0.0140596, 0.0142143, 0.014375, 0.0145007", \
            "0.0142308, 0.0139724, 0.0139845, 0.0140434, 0.0141338, 0.0142306, 0.014365", \
            "0.0173284, 0.015556, 0.0152077, 0.0149178, 0.0147205, 0.0145862, 0.0145109", \
            "0.0261873, 0.0214075, 0.0201063, 0.0188593, 0.0177163, 0.0167855, 0.0160341" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0114399, 0.0118051, 0.0118745, 0.0119428, 0.012011, 0.0120761, 0.0121385", \
            "0.0109142, 0.0114613, 0.0115806, 0.0116805, 0.0117806, 0.0118759, 0.0119549", \
            "0.0109335, 0.0113757, 0.0115101, 0.0116362, 0.0117307, 0.0118133, 0.0119122", \
            "0.0114409, 0.0114734, 0.0115596, 0.0116603, 0.0117585, 0.0118347, 0.011856", \
            "0.0130829, 0.0122491, 0.012123, 0.012054, 0.0120312, 0.0120376, 0.012054", \
            "0.0171559, 0.0149003, 0.0142652, 0.0136945, 0.013233, 0.0128951, 0.0126629", \
            "0.0262454, 0.0220194, 0.0204675, 0.0188302, 0.0172697, 0.0159303, 0.0148668" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "(!A1 * !A2)";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0191117, 0.0195945, 0.0196403, 0.0196684, 0.0196839, 0.0196912, 0.019693", \
            "0.0185545, 0.019106, 0.0192564, 0.0193972, 0.0195026, 0.0195748, 0.0196191", \
            "0.018447, 0.0188969, 0.0190543, 0.0192025, 0.0193577, 0.0194757, 0.0195551", \
            "0.0184843, 0.0187279, 0.018864, 0.0190169, 0.0191531, 0.0192956, 0.0194418", \
            "0.0192066, 0.0189405, 0.018945, 0.0189926, 0.019097, 0.0191837, 0.0192489", \
            "0.0223606, 0.0205734, 0.0202126, 0.0199214, 0.0196839, 0.0195625, 0.0194889", \
            "0.0313538, 0.0265601, 0.0252321, 0.0239521, 0.0227837, 0.0218065, 0.0210412" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00898836, 0.009278, 0.00932806, 0.00937609, 0.00942257, 0.00946698, 0.00950808", \
            "0.00835674, 0.00891123, 0.00903884, 0.00914105, 0.00923782, 0.00932445, 0.00938895", \
            "0.00833636, 0.00878562, 0.00893345, 0.00907138, 0.00917272, 0.00925431, 0.00934631", \
            "0.00880216, 0.00884378, 0.00893923, 0.0090552, 0.00916811, 0.0092533, 0.00927564", \
            "0.0103976, 0.00961068, 0.00948254, 0.00941645, 0.00940509, 0.00942385, 0.00944893", \
            "0.0144273, 0.0122962, 0.011664, 0.0110828, 0.0106102, 0.010268, 0.0100389", \
            "0.0235152, 0.0194957, 0.017978, 0.0163496, 0.0147676, 0.0133906, 0.0122909" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0191117, 0.0195945, 0.0196403, 0.0196684, 0.0196839, 0.0196912, 0.019693", \
            "0.0185545, 0.019106, 0.0192564, 0.0193972, 0.0195026, 0.0195748, 0.0196191", \
            "0.018447, 0.0188969, 0.0190543, 0.0192025, 0.0193577, 0.0194757, 0.0195551", \
            "0.0184843, 0.0187279, 0.018864, 0.0190169, 0.0191531, 0.0192956, 0.0194418", \
            "0.0192066, 0.0189405, 0.018945, 0.0189926, 0.019097, 0.0191837, 0.0192489", \
            "0.0223606, 0.0205734, 0.0202126, 0.0199214, 0.0196839, 0.0195625, 0.0194889", \
            "0.0313538, 0.0265601, 0.0252321, 0.0239521, 0.0227837, 0.0218065, 0.0210412" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0157671, 0.0161367, 0.0162064, 0.0162738, 0.0163391, 0.0163963, 0.0164703", \
            "0.0152457, 0.015791, 0.0159091, 0.0160092, 0.0161139, 0.0162153, 0.0162813", \
            "0.0152633, 0.0157046, 0.0158396, 0.0159629, 0.0160571, 0.0161412, 0.0162309", \
            "0.0157674, 0.0157976, 0.0158851, 0.0159871, 0.0160813, 0.0161557, 0.0161782", \
            "0.0174036, 0.0165682, 0.0164454, 0.0163756, 0.0163443, 0.0163519, 0.016366", \
            "0.0214655, 0.0192104, 0.0185739, 0.0180117, 0.0175268, 0.0171879, 0.0169734", \
            "0.0305328, 0.0263267, 0.0247784, 0.0231369, 0.021547, 0.0202339, 0.0191614" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00913047;
      rise_capacitance : 0.00938645;
      rise_capacitance_range (0.00784208, 0.0119307);
      fall_capacitance : 0.0088745;
      fall_capacitance_range (0.0076597, 0.0118436);
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00958672;
      rise_capacitance : 0.0102381;
      rise_capacitance_range (0.00859076, 0.0118687);
      fall_capacitance : 0.00893537;
      fall_capacitance_range (0.00799224, 0.0114749);
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00912687;
      rise_capacitance : 0.00906117;
      rise_capacitance_range (0.0079028, 0.0107399);
      fall_capacitance : 0.00919258;
      fall_capacitance_range (0.00779044, 0.0110177);
    }
  }
}

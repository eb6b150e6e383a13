/* extraguard Liberty: exg_a21oi_2 at corner ss
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_a21oi_2.mag netlist/exg_a21oi_2.cdl lef/exg_a21oi_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_a21oi_2_pex.spice (exg_a21oi_2)
   models         cornerMOSlv.lib mos_ss, 1.08 V, 125 C
   table indices  as the kit twin sg13g2_a21oi_2 in sg13g2_stdcell_slow_1p08V_125C.lib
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
  cell (exg_a21oi_2) {
    area : 61.6896;
    cell_leakage_power : 1353.93;
    leakage_power () {
      value : 347.273;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 2082.32;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 510.607;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 2058.73;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 481.934;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 2058.73;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 2308.4;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 983.474;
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
            "0.0722235, 0.249188, 0.367797, 0.563769, 0.891711, 1.43856, 2.34995", \
            "0.101281, 0.284296, 0.403666, 0.600207, 0.928768, 1.47578, 2.38731", \
            "0.124694, 0.320115, 0.440123, 0.637026, 0.96577, 1.51291, 2.42465", \
            "0.158143, 0.387619, 0.512403, 0.711203, 1.04034, 1.58797, 2.49959", \
            "0.2011, 0.498594, 0.641798, 0.854147, 1.18969, 1.73833, 2.65022", \
            "0.252128, 0.657627, 0.84191, 1.09687, 1.46728, 2.03521, 2.95201", \
            "0.307779, 0.86379, 1.11642, 1.45496, 1.91757, 2.56788, 3.53724" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0641847, 0.304285, 0.467711, 0.737653, 1.1905, 1.94448, 3.20025", \
            "0.0741948, 0.305005, 0.467771, 0.737906, 1.19052, 1.94453, 3.20142", \
            "0.0908658, 0.310531, 0.469999, 0.738296, 1.19062, 1.94477, 3.2013", \
            "0.122067, 0.335577, 0.486092, 0.745739, 1.19263, 1.94412, 3.20172", \
            "0.173166, 0.404156, 0.545719, 0.78768, 1.21393, 1.95109, 3.20301", \
            "0.25196, 0.538699, 0.685944, 0.919209, 1.31536, 2.01103, 3.22614", \
            "0.375527, 0.762584, 0.941419, 1.19764, 1.59203, 2.24495, 3.37762" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0622425, 0.201937, 0.295732, 0.450722, 0.710166, 1.14252, 1.86301", \
            "0.0953081, 0.245205, 0.339675, 0.495065, 0.754742, 1.1873, 1.90802", \
            "0.119642, 0.286264, 0.382755, 0.53884, 0.798726, 1.23135, 1.95198", \
            "0.156123, 0.358403, 0.463351, 0.625104, 0.887105, 1.32007, 2.04072", \
            "0.207818, 0.472829, 0.598675, 0.780473, 1.05746, 1.49709, 2.2189", \
            "0.278853, 0.641178, 0.805502, 1.03126, 1.35296, 1.82906, 2.5707", \
            "0.375665, 0.877715, 1.10317, 1.4053, 1.81643, 2.38694, 3.21207" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0466023, 0.229335, 0.353865, 0.559803, 0.904506, 1.47864, 2.43693", \
            "0.0595602, 0.23224, 0.354937, 0.560071, 0.904422, 1.47929, 2.43662", \
            "0.075664, 0.243149, 0.3615, 0.562969, 0.905147, 1.47882, 2.43701", \
            "0.104914, 0.275869, 0.388221, 0.580305, 0.913765, 1.48122, 2.43714", \
            "0.153188, 0.346539, 0.45835, 0.641554, 0.957267, 1.50519, 2.44556", \
            "0.229603, 0.474717, 0.597384, 0.785532, 1.09177, 1.60859, 2.50607", \
            "0.351252, 0.685784, 0.838835, 1.05525, 1.37884, 1.89103, 2.7427" \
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
            "0.0865545, 0.263744, 0.382687, 0.57904, 0.907322, 1.45417, 2.3656", \
            "0.118041, 0.299204, 0.41861, 0.615249, 0.943722, 1.49075, 2.4023", \
            "0.145296, 0.335636, 0.455449, 0.652307, 0.98088, 1.52811, 2.43964", \
            "0.186334, 0.404801, 0.528632, 0.726982, 1.05589, 1.60328, 2.51474", \
            "0.241371, 0.520008, 0.660572, 0.871262, 1.20593, 1.75413, 2.66571", \
            "0.309237, 0.6871, 0.866422, 1.11755, 1.48542, 2.05194, 2.96796", \
            "0.387489, 0.906376, 1.15115, 1.48312, 1.94041, 2.58715, 3.55443" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0769794, 0.318247, 0.48187, 0.752581, 1.20543, 1.96002, 3.21544", \
            "0.0843595, 0.318896, 0.482181, 0.752351, 1.20558, 1.96004, 3.2167", \
            "0.0991237, 0.323788, 0.484245, 0.753103, 1.20564, 1.95998, 3.21652", \
            "0.129321, 0.347235, 0.499206, 0.760215, 1.20759, 1.95939, 3.21705", \
            "0.181338, 0.413608, 0.556768, 0.80056, 1.22824, 1.96692, 3.2184", \
            "0.262022, 0.547132, 0.695029, 0.929909, 1.32802, 2.02518, 3.2409", \
            "0.383864, 0.77142, 0.950403, 1.20695, 1.60258, 2.25715, 3.39165" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0729394, 0.211699, 0.305428, 0.460377, 0.719808, 1.15217, 1.87268", \
            "0.10904, 0.25498, 0.349363, 0.504709, 0.764429, 1.19693, 1.91765", \
            "0.136103, 0.29337, 0.389333, 0.545429, 0.805493, 1.23822, 1.95893", \
            "0.178147, 0.361676, 0.463857, 0.624374, 0.886458, 1.31996, 2.04102", \
            "0.237802, 0.474268, 0.592384, 0.768038, 1.04177, 1.48118, 2.20424", \
            "0.315676, 0.647062, 0.797551, 1.00831, 1.3165, 1.78416, 2.52383", \
            "0.417055, 0.896677, 1.1049, 1.38287, 1.76526, 2.30716, 3.11159" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0465034, 0.229283, 0.353811, 0.559811, 0.904653, 1.47894, 2.43672", \
            "0.0529999, 0.230965, 0.354492, 0.559954, 0.90438, 1.47937, 2.43686", \
            "0.0626939, 0.237504, 0.358412, 0.561623, 0.904703, 1.47885, 2.43688", \
            "0.0830894, 0.258769, 0.375657, 0.57279, 0.910515, 1.48034, 2.43703", \
            "0.122597, 0.309345, 0.424291, 0.614286, 0.939396, 1.49636, 2.44261", \
            "0.194148, 0.410305, 0.529432, 0.718634, 1.03356, 1.56704, 2.48331", \
            "0.317019, 0.592533, 0.728461, 0.93021, 1.24873, 1.77087, 2.64852" \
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
            "0.102251, 0.279762, 0.398756, 0.595037, 0.923427, 1.47014, 2.38158", \
            "0.136806, 0.316235, 0.435652, 0.632336, 0.960926, 1.5079, 2.41951", \
            "0.164215, 0.348322, 0.468048, 0.664972, 0.993765, 1.54104, 2.45259", \
            "0.206759, 0.407641, 0.529908, 0.727978, 1.05718, 1.60487, 2.51656", \
            "0.265554, 0.508625, 0.641954, 0.848312, 1.18184, 1.73066, 2.6429", \
            "0.335412, 0.662044, 0.823441, 1.05812, 1.41474, 1.97705, 2.89382", \
            "0.409936, 0.87183, 1.08763, 1.38439, 1.80609, 2.42499, 3.37911" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0769819, 0.318256, 0.482055, 0.752684, 1.20493, 1.96007, 3.21603", \
            "0.0800121, 0.318533, 0.482055, 0.752722, 1.20532, 1.96006, 3.21626", \
            "0.0878259, 0.320911, 0.483049, 0.752969, 1.20541, 1.95974, 3.21614", \
            "0.106867, 0.334346, 0.4915, 0.75685, 1.20667, 1.95934, 3.217", \
            "0.146998, 0.377094, 0.527637, 0.781373, 1.21882, 1.96337, 3.21807", \
            "0.223299, 0.474249, 0.623311, 0.86753, 1.28293, 2.00028, 3.2322", \
            "0.354846, 0.658494, 0.820184, 1.06874, 1.47338, 2.15302, 3.32833" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0473241, 0.123516, 0.173953, 0.256975, 0.39553, 0.626125, 1.01022", \
            "0.0872852, 0.174174, 0.225719, 0.309086, 0.447785, 0.678385, 1.06236", \
            "0.115802, 0.21864, 0.274122, 0.360166, 0.499818, 0.730543, 1.1147", \
            "0.159119, 0.292452, 0.358175, 0.454075, 0.601079, 0.835079, 1.21973", \
            "0.221482, 0.406468, 0.492264, 0.610938, 0.780881, 1.03344, 1.42785", \
            "0.307735, 0.57317, 0.693305, 0.853693, 1.07174, 1.37409, 1.812", \
            "0.424872, 0.807579, 0.981512, 1.21057, 1.51308, 1.91263, 2.45427" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0404829, 0.145837, 0.214251, 0.32691, 0.515472, 0.830013, 1.35439", \
            "0.0576545, 0.153853, 0.218912, 0.328915, 0.516169, 0.830203, 1.35427", \
            "0.0774815, 0.171163, 0.232875, 0.33813, 0.520743, 0.831267, 1.35444", \
            "0.113577, 0.210343, 0.270559, 0.370463, 0.543375, 0.843643, 1.35816", \
            "0.172384, 0.285042, 0.348822, 0.449167, 0.614822, 0.89784, 1.38981", \
            "0.264438, 0.414524, 0.490333, 0.601742, 0.774044, 1.05069, 1.51449", \
            "0.407476, 0.626777, 0.728387, 0.868404, 1.06852, 1.36543, 1.83034" \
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
            "0.0866368, 0.262163, 0.380688, 0.576658, 0.904617, 1.45133, 2.36275", \
            "0.120258, 0.298498, 0.41755, 0.613867, 0.942109, 1.48902, 2.40058", \
            "0.145751, 0.330463, 0.449862, 0.646496, 0.974933, 1.52204, 2.43366", \
            "0.183598, 0.389034, 0.511456, 0.709389, 1.03836, 1.58596, 2.49755", \
            "0.232641, 0.487454, 0.622147, 0.829182, 1.16289, 1.71166, 2.62376", \
            "0.285456, 0.635011, 0.799802, 1.03686, 1.39486, 1.95778, 2.87478", \
            "0.33652, 0.834055, 1.05635, 1.35806, 1.78325, 2.40429, 3.35959" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0642435, 0.304313, 0.467734, 0.737737, 1.19048, 1.94456, 3.19991", \
            "0.0684417, 0.304638, 0.467832, 0.737733, 1.19054, 1.9446, 3.2013", \
            "0.077163, 0.307467, 0.469019, 0.737886, 1.19062, 1.94476, 3.20122", \
            "0.0971258, 0.322006, 0.478099, 0.742341, 1.19167, 1.94429, 3.20179", \
            "0.138196, 0.36649, 0.51584, 0.768156, 1.20442, 1.94893, 3.20246", \
            "0.215207, 0.46502, 0.612959, 0.855789, 1.26984, 1.98593, 3.21669", \
            "0.347957, 0.650461, 0.811612, 1.05875, 1.46213, 2.14013, 3.3141" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0471402, 0.123285, 0.173678, 0.256615, 0.395051, 0.625441, 1.00918", \
            "0.0870091, 0.17394, 0.225454, 0.308755, 0.447297, 0.677688, 1.06136", \
            "0.115417, 0.218356, 0.273834, 0.359826, 0.499371, 0.72989, 1.11366", \
            "0.158532, 0.292063, 0.357802, 0.453683, 0.600606, 0.83444, 1.21873", \
            "0.22043, 0.405837, 0.49168, 0.610356, 0.780303, 1.03274, 1.4269", \
            "0.305786, 0.571995, 0.692284, 0.852765, 1.0708, 1.3731, 1.8109", \
            "0.421044, 0.805241, 0.979512, 1.20872, 1.51149, 1.91103, 2.45259" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.034439, 0.134431, 0.202698, 0.31557, 0.504401, 0.81909, 1.34335", \
            "0.0491908, 0.142375, 0.20733, 0.317603, 0.504921, 0.818819, 1.3434", \
            "0.0649695, 0.159303, 0.22122, 0.326751, 0.509384, 0.82045, 1.34315", \
            "0.0932739, 0.196938, 0.258232, 0.358869, 0.532144, 0.83226, 1.3474", \
            "0.140961, 0.268413, 0.334476, 0.436616, 0.603121, 0.886648, 1.37892", \
            "0.217286, 0.391977, 0.471839, 0.586497, 0.760683, 1.03865, 1.50328", \
            "0.336964, 0.594215, 0.702237, 0.847937, 1.05182, 1.35138, 1.81801" \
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
            "0.0751588, 0.210786, 0.302334, 0.453698, 0.707009, 1.12902, 1.83278", \
            "0.110701, 0.249978, 0.341932, 0.493619, 0.747097, 1.1694, 1.87339", \
            "0.137553, 0.285997, 0.37871, 0.530607, 0.784435, 1.20702, 1.91089", \
            "0.176862, 0.351191, 0.448785, 0.603424, 0.858045, 1.28097, 1.98522", \
            "0.226671, 0.457249, 0.57074, 0.738892, 1.00205, 1.42798, 2.13266", \
            "0.279287, 0.610786, 0.759305, 0.964465, 1.26118, 1.7105, 2.42562", \
            "0.329353, 0.811536, 1.0221, 1.30046, 1.67745, 2.20275, 2.9763" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.053443, 0.235868, 0.360322, 0.56535, 0.909772, 1.48252, 2.43702", \
            "0.0592636, 0.236718, 0.360485, 0.565605, 0.909762, 1.48271, 2.43832", \
            "0.0702567, 0.241748, 0.362751, 0.566048, 0.90993, 1.48317, 2.43817", \
            "0.0942668, 0.262215, 0.37753, 0.57415, 0.912748, 1.48258, 2.43863", \
            "0.140862, 0.317097, 0.427716, 0.612636, 0.935141, 1.49158, 2.44098", \
            "0.224525, 0.429616, 0.542975, 0.724074, 1.02667, 1.55281, 2.46731", \
            "0.365307, 0.628918, 0.761553, 0.956214, 1.26106, 1.75888, 2.61784" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0512369, 0.126886, 0.177199, 0.260041, 0.398396, 0.628719, 1.01241", \
            "0.092222, 0.177703, 0.229083, 0.312313, 0.450806, 0.681161, 1.06475", \
            "0.121936, 0.222419, 0.277599, 0.363414, 0.502877, 0.733366, 1.11709", \
            "0.167357, 0.296871, 0.362004, 0.45749, 0.604167, 0.837894, 1.22216", \
            "0.232995, 0.412135, 0.496959, 0.614793, 0.78419, 1.0363, 1.43031", \
            "0.32404, 0.581047, 0.699434, 0.858513, 1.07552, 1.37711, 1.81449", \
            "0.447525, 0.818681, 0.990131, 1.21706, 1.5179, 1.91618, 2.45682" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0365086, 0.136901, 0.205205, 0.318085, 0.50695, 0.821702, 1.34605", \
            "0.0507649, 0.1445, 0.20974, 0.320056, 0.507573, 0.821602, 1.34604", \
            "0.0665128, 0.161096, 0.223303, 0.329057, 0.511982, 0.822979, 1.34595", \
            "0.0949738, 0.198645, 0.260065, 0.360857, 0.534398, 0.834876, 1.34991", \
            "0.143028, 0.26998, 0.336121, 0.438367, 0.605097, 0.888845, 1.38131", \
            "0.220172, 0.393349, 0.473333, 0.588044, 0.762475, 1.04059, 1.5054", \
            "0.341086, 0.59528, 0.703735, 0.849054, 1.05323, 1.35299, 1.8198" \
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
            "0.102251, 0.279762, 0.398756, 0.595037, 0.923427, 1.47014, 2.38158", \
            "0.136806, 0.316235, 0.435652, 0.632336, 0.960926, 1.5079, 2.41951", \
            "0.164215, 0.348322, 0.468048, 0.664972, 0.993765, 1.54104, 2.45259", \
            "0.206759, 0.407641, 0.529908, 0.727978, 1.05718, 1.60487, 2.51656", \
            "0.265554, 0.508625, 0.641954, 0.848312, 1.18184, 1.73066, 2.6429", \
            "0.335412, 0.662044, 0.823441, 1.05812, 1.41474, 1.97705, 2.89382", \
            "0.409936, 0.87183, 1.08763, 1.38439, 1.80609, 2.42499, 3.37911" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0769819, 0.318256, 0.482055, 0.752684, 1.20493, 1.96007, 3.21603", \
            "0.0800121, 0.318533, 0.482055, 0.752722, 1.20532, 1.96006, 3.21626", \
            "0.0878259, 0.320911, 0.483049, 0.752969, 1.20541, 1.95974, 3.21614", \
            "0.106867, 0.334346, 0.4915, 0.75685, 1.20667, 1.95934, 3.217", \
            "0.146998, 0.377094, 0.527637, 0.781373, 1.21882, 1.96337, 3.21807", \
            "0.224525, 0.474249, 0.623311, 0.86753, 1.28293, 2.00028, 3.2322", \
            "0.365307, 0.658494, 0.820184, 1.06874, 1.47338, 2.15302, 3.32833" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0512369, 0.126886, 0.177199, 0.260041, 0.398396, 0.628719, 1.01241", \
            "0.092222, 0.177703, 0.229083, 0.312313, 0.450806, 0.681161, 1.06475", \
            "0.121936, 0.222419, 0.277599, 0.363414, 0.502877, 0.733366, 1.11709", \
            "0.167357, 0.296871, 0.362004, 0.45749, 0.604167, 0.837894, 1.22216", \
            "0.232995, 0.412135, 0.496959, 0.614793, 0.78419, 1.0363, 1.43031", \
            "0.32404, 0.581047, 0.699434, 0.858513, 1.07552, 1.37711, 1.81449", \
            "0.447525, 0.818681, 0.990131, 1.21706, 1.5179, 1.91618, 2.45682" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0404829, 0.145837, 0.214251, 0.32691, 0.515472, 0.830013, 1.35439", \
            "0.0576545, 0.153853, 0.218912, 0.328915, 0.516169, 0.830203, 1.35427", \
            "0.0774815, 0.171163, 0.232875, 0.33813, 0.520743, 0.831267, 1.35444", \
            "0.113577, 0.210343, 0.270559, 0.370463, 0.543375, 0.843643, 1.35816", \
            "0.172384, 0.285042, 0.348822, 0.449167, 0.614822, 0.89784, 1.38981", \
            "0.264438, 0.414524, 0.490333, 0.601742, 0.774044, 1.05069, 1.51449", \
            "0.407476, 0.626777, 0.728387, 0.868404, 1.06852, 1.36543, 1.83034" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00803463, 0.00846157, 0.00847445, 0.00847832, 0.00847758, 0.00847389, 0.00846854", \
            "0.00724753, 0.0080967, 0.00824155, 0.00834675, 0.00841871, 0.00846262, 0.00848759", \
            "0.00712223, 0.00786518, 0.0080555, 0.00821538, 0.00833271, 0.0084096, 0.00845638", \
            "0.00721857, 0.00763133, 0.00782957, 0.00801638, 0.00818476, 0.00831242, 0.0083941", \
            "0.0077648, 0.00761371, 0.00771315, 0.00786353, 0.00801948, 0.00816556, 0.00829451", \
            "0.00925828, 0.00827509, 0.00812114, 0.00805279, 0.00807229, 0.00813767, 0.00819186", \
            "0.012804, 0.0105173, 0.00993196, 0.00939526, 0.00896782, 0.00869693, 0.00853195" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00755665, 0.00793216, 0.0079464, 0.00795308, 0.00795499, 0.00795495, 0.00795321", \
            "0.0067572, 0.0076927, 0.00783414, 0.00793364, 0.00800071, 0.00804275, 0.00806727", \
            "0.00655491, 0.00747494, 0.00766583, 0.00782449, 0.0079352, 0.00800743, 0.00805219", \
            "0.006579, 0.00721408, 0.00744521, 0.00764194, 0.00780649, 0.00792845, 0.00800505", \
            "0.00709713, 0.00712392, 0.00728718, 0.0074842, 0.00766667, 0.00779515, 0.00792776", \
            "0.00861944, 0.00771913, 0.00762726, 0.00763053, 0.00771185, 0.00781238, 0.00785321", \
            "0.0122497, 0.00999076, 0.00942831, 0.00893996, 0.00858194, 0.00837039, 0.0082558" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00853237, 0.00883735, 0.00888391, 0.00892941, 0.00897518, 0.00901938, 0.00906173", \
            "0.00792153, 0.00853041, 0.00864908, 0.00875011, 0.00883471, 0.00890564, 0.00896454", \
            "0.00781815, 0.00838488, 0.00853001, 0.00866331, 0.00877423, 0.00886306, 0.00893469", \
            "0.00791142, 0.00826366, 0.00840798, 0.00854714, 0.0086861, 0.00880307, 0.00889355", \
            "0.00843095, 0.00834842, 0.00841357, 0.00851379, 0.00861791, 0.00872943, 0.00884351", \
            "0.00984872, 0.00907183, 0.00891993, 0.00882783, 0.00880076, 0.00881252, 0.00882606", \
            "0.0131798, 0.0113489, 0.0107962, 0.0102683, 0.00982374, 0.00950975, 0.00928956" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0109446, 0.0111755, 0.0111835, 0.0111862, 0.0111872, 0.0111862, 0.0111837", \
            "0.0102587, 0.0110191, 0.0111293, 0.0112061, 0.0112575, 0.0112897, 0.0113085", \
            "0.0100081, 0.0108289, 0.0109851, 0.0111154, 0.0112048, 0.0112629, 0.0112988", \
            "0.00985375, 0.0105552, 0.0107677, 0.0109413, 0.0110846, 0.0111905, 0.0112555", \
            "0.00994815, 0.010317, 0.0105194, 0.0107322, 0.0109193, 0.0110432, 0.0111709", \
            "0.0106986, 0.0104715, 0.0105284, 0.0106509, 0.0108205, 0.0109713, 0.0110433", \
            "0.0132907, 0.011857, 0.0115714, 0.0113579, 0.0112438, 0.0112228, 0.0112434" \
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
            "0.0122002, 0.0126174, 0.0126789, 0.0127358, 0.0127906, 0.0128442, 0.0128953", \
            "0.0118238, 0.0123689, 0.012496, 0.0126088, 0.012707, 0.0127909, 0.0128623", \
            "0.01174, 0.0122356, 0.0123816, 0.0125232, 0.0126473, 0.0127508, 0.0128361", \
            "0.0116977, 0.0120957, 0.0122403, 0.0123884, 0.0125433, 0.0126799, 0.0127881", \
            "0.0117731, 0.0120155, 0.0121292, 0.0122688, 0.0124103, 0.012557, 0.0127048", \
            "0.0123289, 0.01222, 0.0122416, 0.0122922, 0.0123876, 0.0124959, 0.012584", \
            "0.0146456, 0.0134983, 0.0132451, 0.0130344, 0.0128848, 0.0128017, 0.0127803" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0128652, 0.0130503, 0.0131232, 0.0131968, 0.0132787, 0.0133478, 0.0134154", \
            "0.01223, 0.0127419, 0.0128569, 0.0129645, 0.0130667, 0.0131647, 0.0132426", \
            "0.0121303, 0.0126435, 0.0127747, 0.0128896, 0.013008, 0.0131185, 0.0131931", \
            "0.0122067, 0.0125711, 0.0127052, 0.0128396, 0.0129506, 0.0130599, 0.0131731", \
            "0.0127365, 0.0127043, 0.0127712, 0.0128658, 0.0129761, 0.0130698, 0.0131215", \
            "0.0142458, 0.0135137, 0.0133679, 0.0132823, 0.0132486, 0.0132731, 0.0132872", \
            "0.0178212, 0.0160168, 0.0154546, 0.0149099, 0.0144715, 0.0141113, 0.0138733" \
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
            "0.0115772, 0.0118006, 0.0118056, 0.0118038, 0.0117998, 0.0117945, 0.0117874", \
            "0.0111098, 0.0115273, 0.0116087, 0.0116707, 0.0117132, 0.0117394, 0.0117534", \
            "0.0109944, 0.0113827, 0.0114864, 0.0115802, 0.0116508, 0.0116982, 0.0117265", \
            "0.0109143, 0.011225, 0.0113346, 0.0114382, 0.0115418, 0.0116249, 0.0116774", \
            "0.0109588, 0.0111177, 0.0112025, 0.011307, 0.0114036, 0.0114979, 0.0115915", \
            "0.0115503, 0.0112952, 0.0112894, 0.0113099, 0.0113684, 0.0114328, 0.0114696", \
            "0.0140743, 0.0125814, 0.0122826, 0.0120335, 0.0118489, 0.0117275, 0.011663" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00968835, 0.00987187, 0.00994572, 0.0100206, 0.0100959, 0.0101705, 0.0102422", \
            "0.00905245, 0.00956579, 0.00967715, 0.00979015, 0.0098921, 0.00998298, 0.0100656", \
            "0.00895247, 0.00946606, 0.00959864, 0.00971216, 0.00983292, 0.00993914, 0.01003", \
            "0.00902979, 0.00939559, 0.00953013, 0.00966406, 0.00977542, 0.00988315, 0.00999276", \
            "0.00956112, 0.00952957, 0.0095993, 0.0096958, 0.00980173, 0.00989744, 0.00994796", \
            "0.0110733, 0.0103372, 0.0101978, 0.010112, 0.0100822, 0.0100929, 0.0101188", \
            "0.0146529, 0.0128468, 0.0122865, 0.0117507, 0.0112961, 0.0109569, 0.0107278" \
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
            "0.0154044, 0.0156225, 0.015627, 0.0156256, 0.0156214, 0.0156151, 0.0156069", \
            "0.0149372, 0.015345, 0.0154292, 0.0154918, 0.0155346, 0.0155604, 0.0155727", \
            "0.0148212, 0.0152071, 0.0153011, 0.0153938, 0.0154707, 0.0155182, 0.0155459", \
            "0.014741, 0.0150496, 0.0151602, 0.0152587, 0.0153403, 0.0154396, 0.0154947", \
            "0.0147887, 0.0149444, 0.015032, 0.0151336, 0.0152325, 0.0152823, 0.0153811", \
            "0.0153971, 0.0151335, 0.0151251, 0.0151452, 0.0151989, 0.0152691, 0.0152653", \
            "0.0179695, 0.0164605, 0.0161516, 0.0158928, 0.0156944, 0.0155715, 0.0155092" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00767795, 0.0078144, 0.00786281, 0.00791278, 0.00796276, 0.00801291, 0.00806119", \
            "0.00702208, 0.00751636, 0.00762323, 0.00772712, 0.00781534, 0.00789037, 0.00795456", \
            "0.00688047, 0.0073862, 0.00752236, 0.00763597, 0.00775118, 0.00784678, 0.00792288", \
            "0.00691562, 0.00727274, 0.00741486, 0.00755649, 0.00767257, 0.00777835, 0.00787982", \
            "0.00740371, 0.00737123, 0.00744201, 0.00754569, 0.00766252, 0.00776522, 0.00781734", \
            "0.00886767, 0.0081665, 0.00802231, 0.00793251, 0.00790543, 0.00792549, 0.00795891", \
            "0.0124018, 0.0106838, 0.0101291, 0.00958701, 0.00912021, 0.00877232, 0.00854256" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0154044, 0.0156225, 0.015627, 0.0156256, 0.0156214, 0.0156151, 0.0156069", \
            "0.0149372, 0.015345, 0.0154292, 0.0154918, 0.0155346, 0.0155604, 0.0155727", \
            "0.0148212, 0.0152071, 0.0153011, 0.0153938, 0.0154707, 0.0155182, 0.0155459", \
            "0.014741, 0.0150496, 0.0151602, 0.0152587, 0.0153403, 0.0154396, 0.0154947", \
            "0.0147887, 0.0149444, 0.015032, 0.0151336, 0.0152325, 0.0152823, 0.0153811", \
            "0.0153971, 0.0151335, 0.0151251, 0.0151452, 0.0151989, 0.0152691, 0.0152653", \
            "0.0179695, 0.0164605, 0.0161516, 0.0158928, 0.0156944, 0.0155715, 0.0155092" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0128652, 0.0130503, 0.0131232, 0.0131968, 0.0132787, 0.0133478, 0.0134154", \
            "0.01223, 0.0127419, 0.0128569, 0.0129645, 0.0130667, 0.0131647, 0.0132426", \
            "0.0121303, 0.0126435, 0.0127747, 0.0128896, 0.013008, 0.0131185, 0.0131931", \
            "0.0122067, 0.0125711, 0.0127052, 0.0128396, 0.0129506, 0.0130599, 0.0131731", \
            "0.0127365, 0.0127043, 0.0127712, 0.0128658, 0.0129761, 0.0130698, 0.0131215", \
            "0.0142458, 0.0135137, 0.0133679, 0.0132823, 0.0132486, 0.0132731, 0.0132872", \
            "0.0178212, 0.0160168, 0.0154546, 0.0149099, 0.0144715, 0.0141113, 0.0138733" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.008467;
      rise_capacitance : 0.00863095;
      rise_capacitance_range (0.00734663, 0.0114349);
      fall_capacitance : 0.00830304;
      fall_capacitance_range (0.00716425, 0.0113292);
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00891918;
      rise_capacitance : 0.0094557;
      rise_capacitance_range (0.0079307, 0.0113572);
      fall_capacitance : 0.00838266;
      fall_capacitance_range (0.00755127, 0.0109128);
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00843164;
      rise_capacitance : 0.00829862;
      rise_capacitance_range (0.00741548, 0.010263);
      fall_capacitance : 0.00856465;
      fall_capacitance_range (0.00729226, 0.0104687);
    }
  }
}

/* extraguard Liberty: exg_a21oi_2 at corner tt
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_a21oi_2.mag netlist/exg_a21oi_2.cdl lef/exg_a21oi_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_a21oi_2_pex.spice (exg_a21oi_2)
   models         cornerMOSlv.lib mos_tt, 1.2 V, 25 C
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
library (extraguard_tt) {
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
  operating_conditions (extraguard_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_tt;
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
    cell_leakage_power : 216.392;
    leakage_power () {
      value : 206.448;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 153.068;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 225.145;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 199.292;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 177.383;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 199.292;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 397.283;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 173.222;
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
            "0.0481155, 0.162566, 0.238685, 0.36424, 0.574324, 0.92444, 1.50788", \
            "0.0731085, 0.196684, 0.273494, 0.399628, 0.610081, 0.960478, 1.54402", \
            "0.0895142, 0.22947, 0.30833, 0.435169, 0.645935, 0.996337, 1.58001", \
            "0.111511, 0.285133, 0.372401, 0.504977, 0.717965, 1.06879, 1.65274", \
            "0.139432, 0.367206, 0.474867, 0.627475, 0.855526, 1.21348, 1.79855", \
            "0.173125, 0.476005, 0.618307, 0.81291, 1.08542, 1.47993, 2.08551", \
            "0.210159, 0.612906, 0.803284, 1.0635, 1.41938, 1.90646, 2.59562" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0417048, 0.197718, 0.303999, 0.479814, 0.774238, 1.26481, 2.08204", \
            "0.0559994, 0.20074, 0.305174, 0.480104, 0.774283, 1.26479, 2.0824", \
            "0.0712778, 0.212193, 0.311984, 0.482882, 0.774555, 1.265, 2.08246", \
            "0.0962793, 0.245049, 0.33908, 0.500737, 0.783446, 1.26688, 2.0827", \
            "0.135133, 0.312063, 0.407499, 0.562285, 0.827074, 1.29006, 2.09022", \
            "0.196698, 0.424252, 0.535643, 0.699211, 0.958348, 1.39318, 2.1515", \
            "0.297615, 0.596695, 0.740616, 0.940496, 1.22822, 1.66637, 2.38352" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0404231, 0.123682, 0.179114, 0.2706, 0.42372, 0.678805, 1.10395", \
            "0.0667834, 0.164696, 0.221589, 0.313671, 0.467032, 0.72227, 1.1474", \
            "0.0836309, 0.199555, 0.260687, 0.355537, 0.509863, 0.765302, 1.19051", \
            "0.10765, 0.255325, 0.326972, 0.431695, 0.593089, 0.851393, 1.27711", \
            "0.140622, 0.337408, 0.428713, 0.555723, 0.73925, 1.01483, 1.44908", \
            "0.18469, 0.451396, 0.573819, 0.739803, 0.968882, 1.29153, 1.76589", \
            "0.242223, 0.605602, 0.772117, 0.997038, 1.30199, 1.7147, 2.2856" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.028123, 0.136195, 0.210314, 0.332842, 0.538006, 0.880087, 1.45", \
            "0.043176, 0.143817, 0.214576, 0.334629, 0.538369, 0.879733, 1.45014", \
            "0.0573231, 0.159812, 0.227455, 0.342838, 0.542391, 0.880865, 1.45007", \
            "0.0808744, 0.194574, 0.261636, 0.372187, 0.562485, 0.891535, 1.4534", \
            "0.118606, 0.258416, 0.33074, 0.443029, 0.626818, 0.939452, 1.48016", \
            "0.179398, 0.363274, 0.451152, 0.577271, 0.769588, 1.07717, 1.59091", \
            "0.279146, 0.528853, 0.643797, 0.802325, 1.0274, 1.35837, 1.87547" \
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
            "0.0581259, 0.172122, 0.248308, 0.373975, 0.584111, 0.93424, 1.51758", \
            "0.0864575, 0.206934, 0.283565, 0.409519, 0.619878, 0.970139, 1.55347", \
            "0.106828, 0.240598, 0.318909, 0.445445, 0.656018, 1.00616, 1.58966", \
            "0.135229, 0.298423, 0.384291, 0.515962, 0.728443, 1.07892, 1.66246", \
            "0.172096, 0.38489, 0.489798, 0.640304, 0.866988, 1.22414, 1.80867", \
            "0.218306, 0.500833, 0.638803, 0.829677, 1.09931, 1.49193, 2.0963", \
            "0.274043, 0.648562, 0.832818, 1.08731, 1.43839, 1.92165, 2.6082" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0508701, 0.207643, 0.314045, 0.489897, 0.784536, 1.27536, 2.09278", \
            "0.0627666, 0.210332, 0.31515, 0.490144, 0.784536, 1.27536, 2.09297", \
            "0.0777212, 0.220984, 0.321545, 0.493107, 0.78521, 1.27537, 2.09265", \
            "0.103571, 0.25263, 0.347613, 0.510193, 0.793435, 1.2771, 2.09331", \
            "0.143804, 0.318967, 0.414968, 0.570617, 0.836384, 1.3001, 2.10012", \
            "0.204932, 0.431731, 0.542846, 0.706555, 0.966423, 1.4023, 2.16124", \
            "0.300238, 0.604105, 0.747696, 0.947655, 1.2356, 1.6741, 2.39235" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0472187, 0.12979, 0.185152, 0.276639, 0.429704, 0.684765, 1.10991", \
            "0.0752451, 0.16751, 0.224048, 0.316104, 0.46953, 0.724824, 1.15", \
            "0.0940936, 0.199098, 0.258615, 0.35274, 0.507062, 0.762732, 1.18814", \
            "0.120855, 0.251509, 0.318697, 0.419948, 0.579537, 0.83768, 1.26398", \
            "0.155235, 0.332087, 0.415039, 0.533218, 0.709116, 0.980068, 1.41324", \
            "0.197945, 0.447268, 0.558426, 0.70939, 0.921268, 1.22747, 1.69027", \
            "0.256165, 0.604695, 0.759712, 0.965896, 1.24372, 1.62302, 2.15973" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0276693, 0.136214, 0.210328, 0.332801, 0.53811, 0.880149, 1.4501", \
            "0.0361353, 0.140573, 0.212732, 0.333936, 0.538273, 0.879725, 1.45012", \
            "0.0459814, 0.150751, 0.220812, 0.33893, 0.5407, 0.880531, 1.44996", \
            "0.0651789, 0.174831, 0.243864, 0.358125, 0.553528, 0.887304, 1.45183", \
            "0.100371, 0.224071, 0.294575, 0.407908, 0.597054, 0.918751, 1.46957", \
            "0.162119, 0.313371, 0.391799, 0.510704, 0.700923, 1.01465, 1.54369", \
            "0.260145, 0.46293, 0.559673, 0.697967, 0.904473, 1.22462, 1.74576" \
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
            "0.0690741, 0.183095, 0.25933, 0.385044, 0.595214, 0.945183, 1.52855", \
            "0.0975963, 0.214685, 0.29128, 0.417337, 0.627766, 0.977959, 1.56132", \
            "0.117473, 0.24211, 0.319732, 0.446196, 0.656924, 1.00722, 1.59083", \
            "0.145529, 0.289679, 0.372035, 0.501843, 0.714001, 1.06484, 1.64883", \
            "0.180119, 0.363694, 0.459055, 0.60141, 0.823, 1.1787, 1.76385", \
            "0.220231, 0.467465, 0.58836, 0.75966, 1.01073, 1.39023, 1.98933", \
            "0.27121, 0.603894, 0.765251, 0.987823, 1.29913, 1.74223, 2.39677" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0508231, 0.207645, 0.314115, 0.490119, 0.784179, 1.27532, 2.09291", \
            "0.0565255, 0.208948, 0.314613, 0.490178, 0.78427, 1.27535, 2.093", \
            "0.0657455, 0.214724, 0.318003, 0.491698, 0.784894, 1.27532, 2.09262", \
            "0.0853162, 0.234227, 0.33357, 0.501557, 0.789708, 1.27632, 2.09296", \
            "0.12269, 0.280483, 0.378174, 0.539702, 0.815796, 1.28973, 2.09774", \
            "0.187589, 0.369292, 0.472296, 0.6345, 0.902342, 1.35449, 2.13413", \
            "0.288307, 0.51876, 0.639577, 0.818241, 1.09467, 1.53979, 2.28394" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0324918, 0.0782355, 0.108191, 0.157456, 0.239676, 0.376414, 0.60428", \
            "0.0637631, 0.123868, 0.156606, 0.207545, 0.290357, 0.427327, 0.655139", \
            "0.0839622, 0.159294, 0.197121, 0.252903, 0.339249, 0.477624, 0.705794", \
            "0.113161, 0.214395, 0.262316, 0.329452, 0.427034, 0.574138, 0.806454", \
            "0.153394, 0.294803, 0.360105, 0.448401, 0.570187, 0.741873, 0.994845", \
            "0.207263, 0.406393, 0.498717, 0.621819, 0.786381, 1.00736, 1.31187", \
            "0.27876, 0.556888, 0.687921, 0.863092, 1.09567, 1.40037, 1.80235" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0266841, 0.0882049, 0.128895, 0.196337, 0.309409, 0.497824, 0.811979", \
            "0.0461768, 0.101922, 0.139087, 0.202493, 0.312238, 0.498785, 0.812369", \
            "0.0638441, 0.121182, 0.157592, 0.218159, 0.322985, 0.504346, 0.814037", \
            "0.0928428, 0.158203, 0.196157, 0.256778, 0.357311, 0.529508, 0.828239", \
            "0.138628, 0.222709, 0.266744, 0.332798, 0.43573, 0.602949, 0.886101", \
            "0.210077, 0.328062, 0.385573, 0.465965, 0.582826, 0.759286, 1.03999", \
            "0.322562, 0.494586, 0.575325, 0.684123, 0.833019, 1.0419, 1.34673" \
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
            "0.058279, 0.171239, 0.247203, 0.372665, 0.582701, 0.932806, 1.51624", \
            "0.0853546, 0.20268, 0.279088, 0.404954, 0.615244, 0.965555, 1.54902", \
            "0.102916, 0.229773, 0.307425, 0.433797, 0.6444, 0.994753, 1.57833", \
            "0.126109, 0.276149, 0.359128, 0.489231, 0.701452, 1.05231, 1.63645", \
            "0.152237, 0.347301, 0.444335, 0.587869, 0.810082, 1.16608, 1.75138", \
            "0.180685, 0.445806, 0.569885, 0.743621, 0.996466, 1.37703, 1.97669", \
            "0.217786, 0.574493, 0.74054, 0.967207, 1.28184, 1.72724, 2.3833" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0416455, 0.19769, 0.303991, 0.47977, 0.774212, 1.26485, 2.08219", \
            "0.0485377, 0.199214, 0.30457, 0.479985, 0.774276, 1.2648, 2.08245", \
            "0.058211, 0.205635, 0.308354, 0.48154, 0.774412, 1.26498, 2.0825", \
            "0.0781002, 0.225984, 0.324665, 0.491966, 0.779255, 1.26625, 2.08212", \
            "0.115712, 0.273014, 0.370176, 0.5314, 0.806307, 1.27966, 2.08743", \
            "0.181135, 0.362357, 0.465159, 0.626547, 0.893361, 1.34512, 2.12428", \
            "0.280532, 0.510714, 0.631292, 0.810534, 1.08608, 1.53083, 2.275" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0323078, 0.0780263, 0.107939, 0.15713, 0.239235, 0.375807, 0.603364", \
            "0.0634124, 0.12361, 0.156344, 0.207238, 0.289954, 0.426707, 0.65423", \
            "0.0834546, 0.158965, 0.196793, 0.252559, 0.338831, 0.477055, 0.704892", \
            "0.112315, 0.213891, 0.26184, 0.328981, 0.426541, 0.573529, 0.805615", \
            "0.151899, 0.293941, 0.35931, 0.447682, 0.569456, 0.741116, 0.993919", \
            "0.204446, 0.404734, 0.497207, 0.620508, 0.785132, 1.00618, 1.31059", \
            "0.273133, 0.5535, 0.684856, 0.860402, 1.09328, 1.39825, 1.80028" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.021897, 0.0808699, 0.121584, 0.189218, 0.302383, 0.490931, 0.804918", \
            "0.037599, 0.094362, 0.131754, 0.195336, 0.305054, 0.491742, 0.805394", \
            "0.0515694, 0.112881, 0.14994, 0.210901, 0.315919, 0.497165, 0.806902", \
            "0.0751088, 0.148302, 0.18753, 0.249031, 0.350063, 0.522496, 0.821179", \
            "0.112939, 0.209774, 0.255976, 0.323667, 0.427811, 0.595665, 0.879115", \
            "0.17258, 0.309988, 0.370865, 0.454046, 0.572905, 0.751095, 1.03247", \
            "0.267312, 0.468295, 0.554362, 0.667625, 0.820026, 1.03122, 1.33805" \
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
            "0.0513688, 0.138568, 0.197127, 0.293906, 0.455859, 0.725615, 1.17541", \
            "0.080238, 0.173732, 0.232878, 0.329951, 0.492207, 0.762102, 1.21191", \
            "0.0988101, 0.20452, 0.265783, 0.363945, 0.526448, 0.796781, 1.2469", \
            "0.122801, 0.255698, 0.32423, 0.428268, 0.594096, 0.865323, 1.31557", \
            "0.149198, 0.331307, 0.416775, 0.538165, 0.718813, 0.999349, 1.45305", \
            "0.177332, 0.43191, 0.547748, 0.704545, 0.923369, 1.23826, 1.71604", \
            "0.213235, 0.559372, 0.719335, 0.934006, 1.22356, 1.61707, 2.17014" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.035226, 0.153731, 0.234447, 0.367896, 0.591393, 0.963588, 1.58347", \
            "0.0441954, 0.156455, 0.235609, 0.36826, 0.591461, 0.963635, 1.58413", \
            "0.0560622, 0.165804, 0.241921, 0.371177, 0.592012, 0.96405, 1.58456", \
            "0.0792341, 0.191934, 0.264533, 0.387798, 0.601074, 0.966923, 1.58456", \
            "0.120856, 0.247221, 0.320617, 0.439591, 0.641319, 0.990929, 1.59519", \
            "0.190814, 0.345392, 0.427846, 0.553036, 0.751526, 1.08323, 1.65599", \
            "0.295746, 0.502131, 0.606894, 0.755609, 0.975083, 1.31234, 1.85925" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0350321, 0.0803879, 0.11025, 0.159398, 0.241467, 0.378024, 0.605542", \
            "0.0675459, 0.126241, 0.15879, 0.209575, 0.292242, 0.428967, 0.656466", \
            "0.0888376, 0.161993, 0.199482, 0.255019, 0.341152, 0.479317, 0.707136", \
            "0.119772, 0.217742, 0.265096, 0.33178, 0.429039, 0.575845, 0.807851", \
            "0.162529, 0.299265, 0.36371, 0.451218, 0.572435, 0.743683, 0.996251", \
            "0.219838, 0.412631, 0.503617, 0.625523, 0.78908, 1.00936, 1.31328", \
            "0.295476, 0.565693, 0.694829, 0.868233, 1.09928, 1.40288, 1.80383" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0232636, 0.0825334, 0.123368, 0.190958, 0.304193, 0.492671, 0.806734", \
            "0.038812, 0.0956826, 0.133225, 0.196943, 0.306835, 0.49358, 0.80725", \
            "0.0528875, 0.114142, 0.151236, 0.212363, 0.317516, 0.498987, 0.8088", \
            "0.0767114, 0.14956, 0.188854, 0.250363, 0.351495, 0.524075, 0.82295", \
            "0.114995, 0.211094, 0.257319, 0.3248, 0.429066, 0.597036, 0.880642", \
            "0.175167, 0.311159, 0.371767, 0.455213, 0.574039, 0.752293, 1.0337", \
            "0.270476, 0.468551, 0.554524, 0.667898, 0.820496, 1.03213, 1.33906" \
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
            "0.0690741, 0.183095, 0.25933, 0.385044, 0.595214, 0.945183, 1.52855", \
            "0.0975963, 0.214685, 0.29128, 0.417337, 0.627766, 0.977959, 1.56132", \
            "0.117473, 0.24211, 0.319732, 0.446196, 0.656924, 1.00722, 1.59083", \
            "0.145529, 0.289679, 0.372035, 0.501843, 0.714001, 1.06484, 1.64883", \
            "0.180119, 0.363694, 0.459055, 0.60141, 0.823, 1.1787, 1.76385", \
            "0.220231, 0.467465, 0.58836, 0.75966, 1.01073, 1.39023, 1.98933", \
            "0.27121, 0.603894, 0.765251, 0.987823, 1.29913, 1.74223, 2.39677" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0508231, 0.207645, 0.314115, 0.490119, 0.784179, 1.27532, 2.09291", \
            "0.0565255, 0.208948, 0.314613, 0.490178, 0.78427, 1.27535, 2.093", \
            "0.0657455, 0.214724, 0.318003, 0.491698, 0.784894, 1.27532, 2.09262", \
            "0.0853162, 0.234227, 0.33357, 0.501557, 0.789708, 1.27632, 2.09296", \
            "0.12269, 0.280483, 0.378174, 0.539702, 0.815796, 1.28973, 2.09774", \
            "0.190814, 0.369292, 0.472296, 0.6345, 0.902342, 1.35449, 2.13413", \
            "0.295746, 0.51876, 0.639577, 0.818241, 1.09467, 1.53979, 2.28394" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0350321, 0.0803879, 0.11025, 0.159398, 0.241467, 0.378024, 0.605542", \
            "0.0675459, 0.126241, 0.15879, 0.209575, 0.292242, 0.428967, 0.656466", \
            "0.0888376, 0.161993, 0.199482, 0.255019, 0.341152, 0.479317, 0.707136", \
            "0.119772, 0.217742, 0.265096, 0.33178, 0.429039, 0.575845, 0.807851", \
            "0.162529, 0.299265, 0.36371, 0.451218, 0.572435, 0.743683, 0.996251", \
            "0.219838, 0.412631, 0.503617, 0.625523, 0.78908, 1.00936, 1.31328", \
            "0.295476, 0.565693, 0.694829, 0.868233, 1.09928, 1.40288, 1.80383" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0266841, 0.0882049, 0.128895, 0.196337, 0.309409, 0.497824, 0.811979", \
            "0.0461768, 0.101922, 0.139087, 0.202493, 0.312238, 0.498785, 0.812369", \
            "0.0638441, 0.121182, 0.157592, 0.218159, 0.322985, 0.504346, 0.814037", \
            "0.0928428, 0.158203, 0.196157, 0.256778, 0.357311, 0.529508, 0.828239", \
            "0.138628, 0.222709, 0.266744, 0.332798, 0.43573, 0.602949, 0.886101", \
            "0.210077, 0.328062, 0.385573, 0.465965, 0.582826, 0.759286, 1.03999", \
            "0.322562, 0.494586, 0.575325, 0.684123, 0.833019, 1.0419, 1.34673" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00955562, 0.0104526, 0.0105203, 0.0105604, 0.0105829, 0.0105942, 0.0105979", \
            "0.00877746, 0.00977759, 0.0100316, 0.0102407, 0.010392, 0.0104934, 0.0105557", \
            "0.00891145, 0.00949753, 0.00976036, 0.0100092, 0.0102256, 0.0103824, 0.0104862", \
            "0.0095981, 0.00945711, 0.00960516, 0.00981219, 0.010019, 0.0102187, 0.0103763", \
            "0.0114622, 0.01025, 0.0100798, 0.0100264, 0.0100728, 0.0101576, 0.0102715", \
            "0.015851, 0.0130254, 0.0123, 0.0116461, 0.0111452, 0.0108203, 0.0106282", \
            "0.0255393, 0.0202395, 0.0186083, 0.0169096, 0.015259, 0.0138272, 0.0126992" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00897049, 0.00974686, 0.00980264, 0.00983651, 0.00985628, 0.00986675, 0.00987122", \
            "0.00804306, 0.00925531, 0.00948714, 0.0096746, 0.00980387, 0.00988706, 0.00993754", \
            "0.00803256, 0.00896143, 0.00924918, 0.00948169, 0.00967471, 0.00980977, 0.00989413", \
            "0.00858318, 0.00879921, 0.00904065, 0.00929718, 0.00950886, 0.00967458, 0.00981455", \
            "0.0103421, 0.00935184, 0.00931844, 0.0093935, 0.00952926, 0.00966251, 0.00972207", \
            "0.0146646, 0.0118255, 0.0112051, 0.0107129, 0.010391, 0.0102244, 0.0101255", \
            "0.0242882, 0.0187293, 0.0170875, 0.0154752, 0.0140173, 0.0128353, 0.0119587" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0102081, 0.0107056, 0.0107731, 0.0108315, 0.0108845, 0.0109325, 0.0109768", \
            "0.00955339, 0.0102409, 0.0104143, 0.0105676, 0.010691, 0.0107888, 0.0108651", \
            "0.00966562, 0.0100975, 0.0102683, 0.0104359, 0.0105943, 0.0107204, 0.0108189", \
            "0.0103051, 0.0101891, 0.0102684, 0.0103868, 0.0105079, 0.0106453, 0.0107665", \
            "0.0120856, 0.011069, 0.0108781, 0.0107681, 0.0107282, 0.0107234, 0.0107669", \
            "0.0162793, 0.0139094, 0.0132003, 0.0125304, 0.0119777, 0.0115686, 0.0112813", \
            "0.0254516, 0.0212184, 0.0196515, 0.017957, 0.0162728, 0.0147766, 0.0135568" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135382, 0.0140892, 0.0141284, 0.0141519, 0.0141663, 0.0141732, 0.0141755", \
            "0.0125786, 0.0136888, 0.0138832, 0.0140407, 0.0141469, 0.0142154, 0.0142562", \
            "0.0123623, 0.0133672, 0.0136415, 0.0138503, 0.014023, 0.0141426, 0.0142162", \
            "0.0124326, 0.0130457, 0.0133288, 0.0136068, 0.0138258, 0.0139874, 0.0141255", \
            "0.0133205, 0.0131418, 0.0132725, 0.0134742, 0.0136962, 0.0138862, 0.0139758", \
            "0.0165113, 0.0146937, 0.014389, 0.0141966, 0.0141257, 0.0141501, 0.0141924", \
            "0.0249854, 0.0202068, 0.0189379, 0.0177681, 0.0167758, 0.0160166, 0.0154779" \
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
            "0.0152679, 0.0158292, 0.0159158, 0.0159895, 0.0160548, 0.0161142, 0.016169", \
            "0.0147955, 0.0154133, 0.0155909, 0.0157564, 0.0158971, 0.0160118, 0.0161036", \
            "0.0147129, 0.0152282, 0.0154078, 0.0155936, 0.0157765, 0.0159276, 0.0160481", \
            "0.0147716, 0.0150998, 0.015245, 0.0154222, 0.0155982, 0.0157854, 0.0159518", \
            "0.0154665, 0.015332, 0.0153644, 0.0154327, 0.015558, 0.0156793, 0.0158208", \
            "0.0184445, 0.0169872, 0.0166649, 0.0163901, 0.0161738, 0.0160786, 0.0160268", \
            "0.0271076, 0.0229335, 0.021696, 0.0204718, 0.0193459, 0.0183841, 0.0176252" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0155658, 0.0159775, 0.0160528, 0.0161259, 0.0161919, 0.0162689, 0.0163483", \
            "0.0149985, 0.0155969, 0.0157297, 0.0158451, 0.0159597, 0.016061, 0.0161349", \
            "0.0150319, 0.0154962, 0.0156475, 0.0157857, 0.0158904, 0.0160032, 0.0161217", \
            "0.0155891, 0.0155971, 0.0156909, 0.0158031, 0.0159114, 0.01599, 0.0160528", \
            "0.0173427, 0.0164389, 0.016301, 0.0162182, 0.0161923, 0.0161994, 0.0162095", \
            "0.0216526, 0.0192968, 0.0186163, 0.0179867, 0.0174737, 0.0171017, 0.016882", \
            "0.0312283, 0.026876, 0.0252327, 0.0234913, 0.0218321, 0.0204046, 0.0192541" \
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
            "0.0144613, 0.0149073, 0.0149449, 0.0149669, 0.0149777, 0.0149825, 0.0149823", \
            "0.0139223, 0.0144568, 0.0145985, 0.0147216, 0.0148139, 0.0148769, 0.0149153", \
            "0.0138192, 0.0142584, 0.0144067, 0.0145514, 0.0146884, 0.0147903, 0.0148591", \
            "0.0138698, 0.0141134, 0.0142308, 0.014373, 0.014506, 0.0146455, 0.0147615", \
            "0.0146415, 0.0143349, 0.0143379, 0.0143745, 0.0144629, 0.0145408, 0.0146327", \
            "0.0179131, 0.0160286, 0.0156516, 0.0153344, 0.0150772, 0.0149444, 0.0148498", \
            "0.027017, 0.0221302, 0.0207739, 0.0194611, 0.0182741, 0.017265, 0.0164658" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0113418, 0.0117483, 0.011823, 0.0118956, 0.0119669, 0.012036, 0.0121022", \
            "0.0107705, 0.0113706, 0.0115043, 0.0116188, 0.0117368, 0.0118385, 0.011923", \
            "0.0108056, 0.0112706, 0.011421, 0.0115625, 0.0116677, 0.0117789, 0.0118826", \
            "0.0113663, 0.0113753, 0.0114681, 0.0115805, 0.0116924, 0.0117724, 0.0118344", \
            "0.0131255, 0.0122233, 0.0120806, 0.0120031, 0.0119814, 0.0119894, 0.0120024", \
            "0.017445, 0.0150803, 0.0144002, 0.0137829, 0.0132832, 0.0129188, 0.0126712", \
            "0.0270433, 0.0226662, 0.0210395, 0.0193101, 0.0176464, 0.016209, 0.0150649" \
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
            "0.0195471, 0.0199846, 0.0200222, 0.0200436, 0.0200544, 0.0200579, 0.020057", \
            "0.0190069, 0.0195361, 0.0196666, 0.0197932, 0.0198889, 0.0199523, 0.0199899", \
            "0.0189028, 0.0193395, 0.0194883, 0.0196176, 0.0197464, 0.0198593, 0.0199313", \
            "0.0189555, 0.0192016, 0.0193128, 0.0194572, 0.0195804, 0.0196755, 0.0198221", \
            "0.0197455, 0.019433, 0.0194353, 0.019475, 0.0195522, 0.0196302, 0.0196359", \
            "0.0230734, 0.0211767, 0.0207905, 0.0204524, 0.0201925, 0.0200456, 0.0199572", \
            "0.0323063, 0.027413, 0.02603, 0.0246885, 0.023458, 0.0224132, 0.0215981" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00883785, 0.00917336, 0.00922987, 0.00928262, 0.00933356, 0.00938127, 0.00942533", \
            "0.00815295, 0.00875938, 0.00890358, 0.00902299, 0.00914039, 0.00923365, 0.00930603", \
            "0.00814582, 0.00861504, 0.00877995, 0.00893619, 0.00905038, 0.00916444, 0.00926175", \
            "0.00866142, 0.00867859, 0.00877976, 0.00890821, 0.00903768, 0.00913035, 0.00919656", \
            "0.0103691, 0.00951821, 0.00937233, 0.00929606, 0.00928493, 0.0093086, 0.00933396", \
            "0.0146391, 0.0124057, 0.0117306, 0.0111037, 0.0105904, 0.010221, 0.00997818", \
            "0.0242303, 0.0200627, 0.0184739, 0.0167571, 0.0150752, 0.0135997, 0.0124178" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0195471, 0.0199846, 0.0200222, 0.0200436, 0.0200544, 0.0200579, 0.020057", \
            "0.0190069, 0.0195361, 0.0196666, 0.0197932, 0.0198889, 0.0199523, 0.0199899", \
            "0.0189028, 0.0193395, 0.0194883, 0.0196176, 0.0197464, 0.0198593, 0.0199313", \
            "0.0189555, 0.0192016, 0.0193128, 0.0194572, 0.0195804, 0.0196755, 0.0198221", \
            "0.0197455, 0.019433, 0.0194353, 0.019475, 0.0195522, 0.0196302, 0.0196359", \
            "0.0230734, 0.0211767, 0.0207905, 0.0204524, 0.0201925, 0.0200456, 0.0199572", \
            "0.0323063, 0.027413, 0.02603, 0.0246885, 0.023458, 0.0224132, 0.0215981" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0155658, 0.0159775, 0.0160528, 0.0161259, 0.0161919, 0.0162689, 0.0163483", \
            "0.0149985, 0.0155969, 0.0157297, 0.0158451, 0.0159597, 0.016061, 0.0161349", \
            "0.0150319, 0.0154962, 0.0156475, 0.0157857, 0.0158904, 0.0160032, 0.0161217", \
            "0.0155891, 0.0155971, 0.0156909, 0.0158031, 0.0159114, 0.01599, 0.0160528", \
            "0.0173427, 0.0164389, 0.016301, 0.0162182, 0.0161923, 0.0161994, 0.0162095", \
            "0.0216526, 0.0192968, 0.0186163, 0.0179867, 0.0174737, 0.0171017, 0.016882", \
            "0.0312283, 0.026876, 0.0252327, 0.0234913, 0.0218321, 0.0204046, 0.0192541" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00915146;
      rise_capacitance : 0.00935686;
      rise_capacitance_range (0.00786689, 0.0119659);
      fall_capacitance : 0.00894607;
      fall_capacitance_range (0.00765463, 0.0118618);
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0095951;
      rise_capacitance : 0.0102008;
      rise_capacitance_range (0.00853764, 0.0119041);
      fall_capacitance : 0.00898936;
      fall_capacitance_range (0.00797393, 0.01147);
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00915051;
      rise_capacitance : 0.00902856;
      rise_capacitance_range (0.00791591, 0.0108038);
      fall_capacitance : 0.00927247;
      fall_capacitance_range (0.0078351, 0.0110346);
    }
  }
}

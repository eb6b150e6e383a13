/* extraguard Liberty: exg_a21oi_2 at corner sf
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_a21oi_2.mag netlist/exg_a21oi_2.cdl lef/exg_a21oi_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_a21oi_2_pex.spice (exg_a21oi_2)
   models         cornerMOSlv.lib mos_sf, 1.2 V, 25 C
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
library (extraguard_sf) {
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
  operating_conditions (extraguard_sf) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : extraguard_sf;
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
    cell_leakage_power : 380.94;
    leakage_power () {
      value : 293.51;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 372.41;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 227.27;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 396.992;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 204.065;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 396.991;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 957.677;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 198.604;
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
            "0.0432654, 0.144026, 0.211098, 0.32192, 0.507324, 0.816197, 1.33092", \
            "0.065551, 0.176372, 0.244149, 0.355362, 0.541112, 0.850183, 1.36518", \
            "0.078369, 0.206682, 0.276808, 0.3889, 0.574756, 0.884159, 1.39916", \
            "0.0929944, 0.256091, 0.335369, 0.453918, 0.642556, 0.952212, 1.46748", \
            "0.106129, 0.323914, 0.424483, 0.564441, 0.769712, 1.08773, 1.60459", \
            "0.110405, 0.403149, 0.538779, 0.722, 0.974165, 1.33199, 1.87229", \
            "0.088768, 0.480752, 0.664346, 0.913508, 1.25071, 1.70516, 2.33517" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0372269, 0.175623, 0.269951, 0.425983, 0.68705, 1.12261, 1.84868", \
            "0.0521844, 0.179127, 0.271292, 0.426144, 0.687087, 1.12275, 1.84829", \
            "0.0675746, 0.191517, 0.279006, 0.429763, 0.688371, 1.12229, 1.84848", \
            "0.0925057, 0.225851, 0.307915, 0.4493, 0.69754, 1.12589, 1.84899", \
            "0.13104, 0.294045, 0.378734, 0.514247, 0.745361, 1.15155, 1.85835", \
            "0.191863, 0.406431, 0.50824, 0.654812, 0.882967, 1.26228, 1.92581", \
            "0.291333, 0.57772, 0.71278, 0.897565, 1.15805, 1.54547, 2.17206" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0437793, 0.136187, 0.197519, 0.298771, 0.46811, 0.750318, 1.22056", \
            "0.0729258, 0.179003, 0.241677, 0.343501, 0.513117, 0.795478, 1.26591", \
            "0.0931682, 0.216645, 0.283212, 0.387377, 0.557784, 0.840274, 1.31068", \
            "0.124228, 0.278867, 0.355551, 0.468948, 0.645519, 0.930237, 1.40094", \
            "0.171475, 0.374733, 0.470747, 0.605835, 0.803388, 1.10359, 1.58108", \
            "0.244174, 0.517042, 0.643813, 0.817352, 1.05957, 1.40497, 1.91933", \
            "0.359096, 0.7285, 0.899184, 1.13113, 1.44832, 1.88238, 2.49045" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0303881, 0.148927, 0.230037, 0.364074, 0.58879, 0.963116, 1.58703", \
            "0.0453031, 0.155607, 0.233602, 0.365497, 0.58907, 0.963056, 1.58674", \
            "0.0594855, 0.170889, 0.245458, 0.37269, 0.59217, 0.963796, 1.58715", \
            "0.083053, 0.205227, 0.278685, 0.400258, 0.610134, 0.972192, 1.58956", \
            "0.120835, 0.268997, 0.347279, 0.469664, 0.671516, 1.01621, 1.61255", \
            "0.181699, 0.373818, 0.467284, 0.60323, 0.812171, 1.1486, 1.71522", \
            "0.281687, 0.539838, 0.660418, 0.828047, 1.06891, 1.4273, 1.99185" \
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
            "0.0515525, 0.15217, 0.219437, 0.330389, 0.515893, 0.824826, 1.3395", \
            "0.0772623, 0.185086, 0.252761, 0.363965, 0.549635, 0.858673, 1.37351", \
            "0.0940274, 0.216233, 0.285863, 0.397728, 0.583464, 0.892702, 1.40747", \
            "0.114903, 0.267816, 0.345703, 0.463391, 0.651596, 0.960992, 1.47602", \
            "0.136688, 0.340001, 0.437853, 0.575729, 0.779671, 1.09696, 1.61336", \
            "0.152956, 0.426274, 0.557725, 0.737308, 0.986606, 1.3425, 1.88166", \
            "0.149243, 0.514517, 0.692271, 0.935795, 1.2682, 1.71888, 2.3463" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0447873, 0.183816, 0.278333, 0.434501, 0.695749, 1.1309, 1.85689", \
            "0.0573395, 0.186894, 0.279571, 0.434762, 0.695839, 1.13102, 1.8564", \
            "0.0724269, 0.19847, 0.286692, 0.438065, 0.696833, 1.13118, 1.85719", \
            "0.0980809, 0.231519, 0.314578, 0.456841, 0.705715, 1.13446, 1.85713", \
            "0.137703, 0.299308, 0.38427, 0.520659, 0.752693, 1.15963, 1.86686", \
            "0.197468, 0.411977, 0.513645, 0.660081, 0.88916, 1.26922, 1.93361", \
            "0.290329, 0.582655, 0.717715, 0.902835, 1.16347, 1.55144, 2.17889" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0516002, 0.143195, 0.204473, 0.305641, 0.475004, 0.757185, 1.22742", \
            "0.082653, 0.183409, 0.245801, 0.347619, 0.517294, 0.799644, 1.27011", \
            "0.104921, 0.217975, 0.283138, 0.386768, 0.557253, 0.839966, 1.31052", \
            "0.1387, 0.276889, 0.349499, 0.459869, 0.63509, 0.919907, 1.39115", \
            "0.187253, 0.37123, 0.459294, 0.586202, 0.777053, 1.07362, 1.55075", \
            "0.258338, 0.514688, 0.630629, 0.78988, 1.01594, 1.34666, 1.85146", \
            "0.374007, 0.729575, 0.889241, 1.10309, 1.39434, 1.79684, 2.37365" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0299946, 0.148918, 0.229983, 0.364185, 0.588746, 0.963045, 1.587", \
            "0.0381041, 0.152703, 0.232101, 0.364861, 0.588959, 0.963117, 1.58665", \
            "0.0477043, 0.162344, 0.239422, 0.369331, 0.590879, 0.9635, 1.58713", \
            "0.0664622, 0.185885, 0.261648, 0.3873, 0.602341, 0.969046, 1.58868", \
            "0.101108, 0.234527, 0.31148, 0.435843, 0.643778, 0.997826, 1.60359", \
            "0.162336, 0.323085, 0.407894, 0.537404, 0.745484, 1.08974, 1.67256", \
            "0.259698, 0.472276, 0.575152, 0.723481, 0.946914, 1.29662, 1.8692" \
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
            "0.061186, 0.161862, 0.229138, 0.340077, 0.525594, 0.834576, 1.34928", \
            "0.0868914, 0.191019, 0.258642, 0.369891, 0.555613, 0.864729, 1.37959", \
            "0.103515, 0.21596, 0.284779, 0.396507, 0.58238, 0.891769, 1.40664", \
            "0.124648, 0.257897, 0.331941, 0.447479, 0.635171, 0.944868, 1.46016", \
            "0.144938, 0.319093, 0.406987, 0.536168, 0.734364, 1.04972, 1.56652", \
            "0.156622, 0.395274, 0.50973, 0.669248, 0.899041, 1.24065, 1.77343", \
            "0.150562, 0.474692, 0.630227, 0.842599, 1.13515, 1.54412, 2.13735" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.044721, 0.183786, 0.278224, 0.434523, 0.695984, 1.13082, 1.85665", \
            "0.050994, 0.185262, 0.278869, 0.434694, 0.695966, 1.13078, 1.8562", \
            "0.0607785, 0.191811, 0.282814, 0.436449, 0.696442, 1.13111, 1.85716", \
            "0.0812257, 0.212836, 0.299916, 0.447549, 0.701412, 1.13295, 1.85739", \
            "0.119513, 0.26136, 0.347257, 0.48926, 0.730868, 1.14822, 1.86167", \
            "0.184372, 0.352618, 0.444946, 0.588675, 0.823645, 1.21917, 1.90432", \
            "0.283956, 0.50313, 0.61475, 0.777096, 1.02415, 1.41653, 2.0671" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0359599, 0.0872221, 0.120945, 0.176415, 0.269024, 0.423162, 0.679815", \
            "0.070479, 0.135428, 0.171593, 0.228423, 0.321456, 0.475687, 0.732419", \
            "0.0941252, 0.174145, 0.215224, 0.27656, 0.3726, 0.527858, 0.7847", \
            "0.130297, 0.236058, 0.287163, 0.359633, 0.466319, 0.629263, 0.889349", \
            "0.184514, 0.330218, 0.398682, 0.492231, 0.622864, 0.809529, 1.0884", \
            "0.266263, 0.469432, 0.564836, 0.69313, 0.866523, 1.10214, 1.43135", \
            "0.393288, 0.675402, 0.809401, 0.989656, 1.23095, 1.55027, 1.97673" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0287094, 0.0980729, 0.143487, 0.218465, 0.344228, 0.553685, 0.902867", \
            "0.0479107, 0.110757, 0.15252, 0.223651, 0.346325, 0.554224, 0.902865", \
            "0.0660852, 0.129796, 0.17039, 0.238219, 0.355791, 0.558632, 0.904056", \
            "0.0958888, 0.167021, 0.208814, 0.275928, 0.388279, 0.581341, 0.915789", \
            "0.14233, 0.23193, 0.279789, 0.351951, 0.465702, 0.651896, 0.969012", \
            "0.214368, 0.337803, 0.39893, 0.485523, 0.612953, 0.807165, 1.11836", \
            "0.327836, 0.504937, 0.589412, 0.704623, 0.864385, 1.09021, 1.42429" \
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
            "0.0522123, 0.151776, 0.218802, 0.329566, 0.514932, 0.823807, 1.33854", \
            "0.0763324, 0.180797, 0.248227, 0.359298, 0.544914, 0.853921, 1.36887", \
            "0.0905669, 0.205364, 0.274236, 0.385869, 0.571618, 0.880989, 1.39599", \
            "0.10678, 0.24603, 0.320735, 0.436596, 0.62435, 0.934047, 1.44932", \
            "0.118721, 0.304288, 0.393872, 0.524252, 0.723124, 1.03878, 1.55574", \
            "0.119242, 0.375163, 0.492729, 0.654749, 0.886367, 1.22907, 1.76245", \
            "0.099804, 0.446907, 0.607143, 0.823412, 1.11936, 1.53061, 2.12543" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.037148, 0.175599, 0.269981, 0.426049, 0.687165, 1.12252, 1.84857", \
            "0.0446646, 0.177426, 0.270611, 0.426012, 0.687083, 1.12275, 1.84824", \
            "0.0549682, 0.184572, 0.27503, 0.428008, 0.687884, 1.12244, 1.84834", \
            "0.0758566, 0.206475, 0.2929, 0.439898, 0.693242, 1.12404, 1.84917", \
            "0.114582, 0.255767, 0.341302, 0.482412, 0.723409, 1.14018, 1.85389", \
            "0.180176, 0.347317, 0.439584, 0.582497, 0.817138, 1.21195, 1.89661", \
            "0.278908, 0.496854, 0.608904, 0.77176, 1.01852, 1.41014, 2.06014" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0357979, 0.0870509, 0.120744, 0.176167, 0.268702, 0.422718, 0.67919", \
            "0.0701983, 0.135229, 0.171393, 0.228193, 0.321163, 0.475245, 0.731769", \
            "0.0937234, 0.173895, 0.214978, 0.276311, 0.372301, 0.527455, 0.78408", \
            "0.129694, 0.235702, 0.28683, 0.3593, 0.465981, 0.628846, 0.888768", \
            "0.183479, 0.329647, 0.39815, 0.491736, 0.622391, 0.809025, 1.08778", \
            "0.264456, 0.46835, 0.563898, 0.692294, 0.865762, 1.10136, 1.43054", \
            "0.389865, 0.673273, 0.807545, 0.988073, 1.2295, 1.54893, 1.97542" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0241526, 0.0900938, 0.135444, 0.210634, 0.336363, 0.546056, 0.895326", \
            "0.0398768, 0.102583, 0.144485, 0.215833, 0.338557, 0.546397, 0.895039", \
            "0.054039, 0.120912, 0.162065, 0.230267, 0.34802, 0.551059, 0.896577", \
            "0.0778539, 0.156475, 0.199528, 0.267476, 0.380364, 0.573622, 0.908129", \
            "0.116117, 0.218417, 0.268382, 0.342163, 0.457209, 0.643914, 0.961351", \
            "0.176315, 0.319087, 0.383687, 0.473129, 0.602402, 0.798303, 1.11039", \
            "0.272012, 0.47801, 0.5678, 0.687342, 0.850337, 1.07899, 1.41501" \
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
            "0.0461464, 0.122845, 0.174454, 0.259594, 0.402138, 0.639828, 1.03592", \
            "0.072056, 0.155669, 0.207824, 0.293282, 0.436043, 0.673912, 1.06991", \
            "0.08723, 0.183806, 0.238321, 0.325047, 0.468194, 0.70606, 1.10255", \
            "0.104164, 0.228887, 0.291161, 0.384326, 0.531255, 0.77038, 1.16687", \
            "0.116445, 0.290955, 0.370822, 0.482357, 0.645281, 0.894829, 1.29538", \
            "0.116966, 0.36338, 0.474036, 0.622044, 0.824886, 1.11127, 1.53841", \
            "0.096922, 0.433686, 0.588434, 0.794962, 1.07017, 1.43815, 1.94524" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0315874, 0.136619, 0.2082, 0.326544, 0.524745, 0.854849, 1.40466", \
            "0.0413065, 0.139755, 0.209526, 0.326981, 0.524801, 0.85486, 1.40527", \
            "0.0538597, 0.149931, 0.216608, 0.330355, 0.525549, 0.855239, 1.40527", \
            "0.077951, 0.177685, 0.240933, 0.34857, 0.535778, 0.858693, 1.40562", \
            "0.12056, 0.234557, 0.299549, 0.403436, 0.579364, 0.8855, 1.41619", \
            "0.190773, 0.334469, 0.409763, 0.521111, 0.695885, 0.984383, 1.48479", \
            "0.295287, 0.491558, 0.589693, 0.727156, 0.924482, 1.22227, 1.70069" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0388655, 0.0897664, 0.123406, 0.178792, 0.271291, 0.425255, 0.68169", \
            "0.074648, 0.138155, 0.174148, 0.230854, 0.323785, 0.477857, 0.734362", \
            "0.0994662, 0.177221, 0.217959, 0.279066, 0.374934, 0.530044, 0.786674", \
            "0.137494, 0.23984, 0.290382, 0.362381, 0.468763, 0.631465, 0.891327", \
            "0.194462, 0.335288, 0.402815, 0.495575, 0.625612, 0.811869, 1.09041", \
            "0.280125, 0.476653, 0.570614, 0.697673, 0.870015, 1.10481, 1.4335", \
            "0.412453, 0.685908, 0.817792, 0.996224, 1.23581, 1.55381, 1.97927" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0259008, 0.0921728, 0.137618, 0.212799, 0.338613, 0.548246, 0.897509", \
            "0.0414772, 0.104292, 0.146341, 0.217852, 0.340602, 0.548622, 0.897329", \
            "0.0558029, 0.122561, 0.163712, 0.232104, 0.350003, 0.553107, 0.898708", \
            "0.080025, 0.158122, 0.201165, 0.269172, 0.382131, 0.575569, 0.910135", \
            "0.118886, 0.220045, 0.270039, 0.343679, 0.458797, 0.645624, 0.963238", \
            "0.179974, 0.320803, 0.385205, 0.474555, 0.60399, 0.799812, 1.11198", \
            "0.276771, 0.479222, 0.568817, 0.688233, 0.851631, 1.08026, 1.41645" \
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
            "0.061186, 0.161862, 0.229138, 0.340077, 0.525594, 0.834576, 1.34928", \
            "0.0868914, 0.191019, 0.258642, 0.369891, 0.555613, 0.864729, 1.37959", \
            "0.103515, 0.21596, 0.284779, 0.396507, 0.58238, 0.891769, 1.40664", \
            "0.124648, 0.257897, 0.331941, 0.447479, 0.635171, 0.944868, 1.46016", \
            "0.144938, 0.319093, 0.406987, 0.536168, 0.734364, 1.04972, 1.56652", \
            "0.156622, 0.395274, 0.50973, 0.669248, 0.899041, 1.24065, 1.77343", \
            "0.150562, 0.474692, 0.630227, 0.842599, 1.13515, 1.54412, 2.13735" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.044721, 0.183786, 0.278224, 0.434523, 0.695984, 1.13082, 1.85665", \
            "0.050994, 0.185262, 0.278869, 0.434694, 0.695966, 1.13078, 1.8562", \
            "0.0607785, 0.191811, 0.282814, 0.436449, 0.696442, 1.13111, 1.85716", \
            "0.0812257, 0.212836, 0.299916, 0.447549, 0.701412, 1.13295, 1.85739", \
            "0.12056, 0.26136, 0.347257, 0.48926, 0.730868, 1.14822, 1.86167", \
            "0.190773, 0.352618, 0.444946, 0.588675, 0.823645, 1.21917, 1.90432", \
            "0.295287, 0.50313, 0.61475, 0.777096, 1.02415, 1.41653, 2.0671" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0388655, 0.0897664, 0.123406, 0.178792, 0.271291, 0.425255, 0.68169", \
            "0.074648, 0.138155, 0.174148, 0.230854, 0.323785, 0.477857, 0.734362", \
            "0.0994662, 0.177221, 0.217959, 0.279066, 0.374934, 0.530044, 0.786674", \
            "0.137494, 0.23984, 0.290382, 0.362381, 0.468763, 0.631465, 0.891327", \
            "0.194462, 0.335288, 0.402815, 0.495575, 0.625612, 0.811869, 1.09041", \
            "0.280125, 0.476653, 0.570614, 0.697673, 0.870015, 1.10481, 1.4335", \
            "0.412453, 0.685908, 0.817792, 0.996224, 1.23581, 1.55381, 1.97927" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0287094, 0.0980729, 0.143487, 0.218465, 0.344228, 0.553685, 0.902867", \
            "0.0479107, 0.110757, 0.15252, 0.223651, 0.346325, 0.554224, 0.902865", \
            "0.0660852, 0.129796, 0.17039, 0.238219, 0.355791, 0.558632, 0.904056", \
            "0.0958888, 0.167021, 0.208814, 0.275928, 0.388279, 0.581341, 0.915789", \
            "0.14233, 0.23193, 0.279789, 0.351951, 0.465702, 0.651896, 0.969012", \
            "0.214368, 0.337803, 0.39893, 0.485523, 0.612953, 0.807165, 1.11836", \
            "0.327836, 0.504937, 0.589412, 0.704623, 0.864385, 1.09021, 1.42429" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0097666, 0.010567, 0.0106207, 0.0106505, 0.0106661, 0.0106727, 0.0106724", \
            "0.00902366, 0.00996333, 0.0101858, 0.0103706, 0.0105029, 0.0105899, 0.0106419", \
            "0.00916112, 0.00971598, 0.00995417, 0.0101679, 0.0103548, 0.0104926, 0.0105821", \
            "0.00985163, 0.00969997, 0.00983321, 0.0100177, 0.0101895, 0.010344, 0.0104868", \
            "0.0117194, 0.0105068, 0.0103311, 0.0102656, 0.0102912, 0.010346, 0.0103922", \
            "0.0161088, 0.0132977, 0.0125707, 0.0119121, 0.0114001, 0.0110591, 0.0108431", \
            "0.0257827, 0.0205291, 0.0189044, 0.0172061, 0.0155511, 0.0141066, 0.0129534" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00872579, 0.00964584, 0.00971834, 0.00976346, 0.0097905, 0.00980654, 0.00981394", \
            "0.00774286, 0.00903933, 0.00931499, 0.00953578, 0.00968955, 0.00979108, 0.00985439", \
            "0.00775639, 0.0087015, 0.00902556, 0.00930042, 0.00953411, 0.00969384, 0.00979698", \
            "0.00835554, 0.00852364, 0.00878078, 0.00906899, 0.00931744, 0.00953783, 0.00969811", \
            "0.010201, 0.00913013, 0.00907863, 0.00915306, 0.00931103, 0.0094698, 0.00959317", \
            "0.0146908, 0.0117526, 0.0110925, 0.0105601, 0.0102126, 0.010044, 0.00995583", \
            "0.0246499, 0.0189694, 0.0172712, 0.0155899, 0.0140556, 0.012805, 0.0118858" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0103419, 0.0107895, 0.0108491, 0.0109017, 0.0109502, 0.010994, 0.0110349", \
            "0.00972006, 0.0103642, 0.0105175, 0.0106565, 0.010769, 0.0108582, 0.0109268", \
            "0.00983746, 0.0102419, 0.0103976, 0.0105401, 0.0106803, 0.0107963, 0.0108858", \
            "0.0104837, 0.0103512, 0.0104196, 0.0105236, 0.01062, 0.0107236, 0.0108396", \
            "0.0122734, 0.0112457, 0.0110484, 0.0109274, 0.0108734, 0.0108486, 0.0108364", \
            "0.0164745, 0.0141075, 0.0133931, 0.012716, 0.0121514, 0.0117301, 0.0114289", \
            "0.0256293, 0.0214472, 0.019882, 0.0181819, 0.0164878, 0.0149758, 0.0137309" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0132465, 0.0139098, 0.0139615, 0.0139943, 0.014014, 0.0140253, 0.0140302", \
            "0.0122267, 0.0134108, 0.0136425, 0.0138266, 0.0139537, 0.0140364, 0.0140877", \
            "0.0120228, 0.0130565, 0.0133535, 0.0135993, 0.0138068, 0.0139464, 0.0140359", \
            "0.0121145, 0.0127076, 0.0130085, 0.0133109, 0.0135615, 0.013775, 0.0139284", \
            "0.0130403, 0.0128209, 0.0129404, 0.0131461, 0.013401, 0.0136156, 0.0137656", \
            "0.0163293, 0.0144564, 0.0141308, 0.0139216, 0.0138473, 0.0138719, 0.0139333", \
            "0.0250656, 0.0201882, 0.0188802, 0.017667, 0.0166285, 0.0158369, 0.0152934" \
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
            "0.0154766, 0.015997, 0.0160748, 0.016142, 0.0162014, 0.0162555, 0.0163064", \
            "0.0150237, 0.015614, 0.0157748, 0.0159281, 0.0160574, 0.0161631, 0.0162467", \
            "0.0149436, 0.0154427, 0.0156128, 0.0157777, 0.0159442, 0.0160855, 0.0161973", \
            "0.0150113, 0.0153181, 0.0154637, 0.0156324, 0.0157889, 0.015945, 0.016106", \
            "0.0157444, 0.0155817, 0.0156033, 0.0156768, 0.0157773, 0.0158848, 0.0159719", \
            "0.0188137, 0.0173043, 0.0169593, 0.0166658, 0.0164517, 0.0163241, 0.0162583", \
            "0.0275519, 0.0233719, 0.022114, 0.0208589, 0.019688, 0.018692, 0.017905" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0153543, 0.0158159, 0.0158969, 0.0159753, 0.0160479, 0.0161306, 0.0161979", \
            "0.0147414, 0.0153947, 0.0155443, 0.0156818, 0.0158123, 0.0159151, 0.0160161", \
            "0.0147908, 0.0152745, 0.0154436, 0.0156008, 0.0157268, 0.0158608, 0.0159811", \
            "0.0153906, 0.0153791, 0.0154799, 0.015607, 0.015731, 0.0158178, 0.0159265", \
            "0.017226, 0.0162809, 0.0161206, 0.0160313, 0.0160124, 0.0160354, 0.0160421", \
            "0.0216975, 0.0192717, 0.01856, 0.0179022, 0.0173793, 0.0169886, 0.0167557", \
            "0.0316109, 0.0271729, 0.0255041, 0.0237255, 0.0219902, 0.0204628, 0.0192666" \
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
            "0.0147632, 0.0151673, 0.0151968, 0.0152127, 0.015219, 0.0152198, 0.0152168", \
            "0.01424, 0.0147517, 0.0148762, 0.0149879, 0.0150699, 0.0151246, 0.0151563", \
            "0.0141402, 0.0145663, 0.0147064, 0.0148312, 0.014952, 0.0150445, 0.0151051", \
            "0.0142021, 0.0144255, 0.0145433, 0.0146784, 0.0147945, 0.014902, 0.0150136", \
            "0.0150172, 0.0146799, 0.0146723, 0.0147154, 0.0147787, 0.0148437, 0.0148826", \
            "0.018379, 0.0164444, 0.0160447, 0.0157077, 0.0154531, 0.015288, 0.0151813", \
            "0.0275332, 0.0226666, 0.0212919, 0.0199491, 0.0187155, 0.0176727, 0.0168464" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0112208, 0.011677, 0.0117578, 0.0118356, 0.0119108, 0.0119826, 0.0120516", \
            "0.0106042, 0.0112585, 0.0114094, 0.0115453, 0.011678, 0.0117867, 0.0118793", \
            "0.0106555, 0.0111403, 0.0113091, 0.0114684, 0.0115929, 0.0117281, 0.0118375", \
            "0.0112585, 0.0112467, 0.0113474, 0.0114742, 0.011603, 0.0116916, 0.0117987", \
            "0.0130993, 0.0121514, 0.0119958, 0.0119132, 0.0118961, 0.0119176, 0.0119267", \
            "0.0175819, 0.0151575, 0.0144479, 0.013798, 0.0132711, 0.0128909, 0.0126379", \
            "0.0275157, 0.0230619, 0.0213937, 0.0196079, 0.0178773, 0.0163723, 0.0151722" \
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
            "0.0199765, 0.0203731, 0.0204028, 0.0204175, 0.0204237, 0.0204237, 0.0204196", \
            "0.0194526, 0.01996, 0.0200715, 0.0201776, 0.0202679, 0.0203261, 0.0203569", \
            "0.0193513, 0.0197746, 0.0199159, 0.0200306, 0.0201218, 0.0202292, 0.0203017", \
            "0.0194152, 0.019634, 0.0197528, 0.0198896, 0.0200038, 0.0200504, 0.0201799", \
            "0.020248, 0.0199054, 0.0198925, 0.0199444, 0.0199944, 0.0200674, 0.0200277", \
            "0.0236641, 0.0217202, 0.021307, 0.0209641, 0.0207034, 0.020517, 0.0204176", \
            "0.0329394, 0.0280737, 0.0266717, 0.0252971, 0.0240384, 0.0229803, 0.0221028" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00866415, 0.00905475, 0.00911944, 0.00917864, 0.00923329, 0.00928444, 0.0093313", \
            "0.00792628, 0.00858413, 0.00874774, 0.00889195, 0.00902593, 0.0091294, 0.00921076", \
            "0.00793297, 0.00841735, 0.00860148, 0.00877826, 0.00891555, 0.0090559, 0.00916132", \
            "0.00848724, 0.00848216, 0.00858877, 0.00873192, 0.00888105, 0.00898524, 0.0091011", \
            "0.0102713, 0.00937781, 0.00921791, 0.00913477, 0.00912765, 0.00916564, 0.00919127", \
            "0.0146974, 0.0124067, 0.0117042, 0.0110455, 0.0105035, 0.0101177, 0.00986994", \
            "0.0246165, 0.0203682, 0.0187396, 0.0169704, 0.0152245, 0.013682, 0.0124447" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0199765, 0.0203731, 0.0204028, 0.0204175, 0.0204237, 0.0204237, 0.0204196", \
            "0.0194526, 0.01996, 0.0200715, 0.0201776, 0.0202679, 0.0203261, 0.0203569", \
            "0.0193513, 0.0197746, 0.0199159, 0.0200306, 0.0201218, 0.0202292, 0.0203017", \
            "0.0194152, 0.019634, 0.0197528, 0.0198896, 0.0200038, 0.0200504, 0.0201799", \
            "0.020248, 0.0199054, 0.0198925, 0.0199444, 0.0199944, 0.0200674, 0.0200277", \
            "0.0236641, 0.0217202, 0.021307, 0.0209641, 0.0207034, 0.020517, 0.0204176", \
            "0.0329394, 0.0280737, 0.0266717, 0.0252971, 0.0240384, 0.0229803, 0.0221028" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0153543, 0.0158159, 0.0158969, 0.0159753, 0.0160479, 0.0161306, 0.0161979", \
            "0.0147414, 0.0153947, 0.0155443, 0.0156818, 0.0158123, 0.0159151, 0.0160161", \
            "0.0147908, 0.0152745, 0.0154436, 0.0156008, 0.0157268, 0.0158608, 0.0159811", \
            "0.0153906, 0.0153791, 0.0154799, 0.015607, 0.015731, 0.0158178, 0.0159265", \
            "0.017226, 0.0162809, 0.0161206, 0.0160313, 0.0160124, 0.0160354, 0.0160421", \
            "0.0216975, 0.0192717, 0.01856, 0.0179022, 0.0173793, 0.0169886, 0.0167557", \
            "0.0316109, 0.0271729, 0.0255041, 0.0237255, 0.0219902, 0.0204628, 0.0192666" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00918033;
      rise_capacitance : 0.00932615;
      rise_capacitance_range (0.00789616, 0.0120046);
      fall_capacitance : 0.00903452;
      fall_capacitance_range (0.00766264, 0.0118859);
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00961173;
      rise_capacitance : 0.0101642;
      rise_capacitance_range (0.00850164, 0.0119456);
      fall_capacitance : 0.00905931;
      fall_capacitance_range (0.0079688, 0.0114676);
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00917715;
      rise_capacitance : 0.0089949;
      rise_capacitance_range (0.00793581, 0.0108659);
      fall_capacitance : 0.00935941;
      fall_capacitance_range (0.00789468, 0.0110574);
    }
  }
}

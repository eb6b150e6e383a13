/* extraguard Liberty: exg_a21oi_2 at corner ff
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_a21oi_2.mag netlist/exg_a21oi_2.cdl lef/exg_a21oi_2.lef
                  netlist/cells.tsv scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_a21oi_2_pex.spice (exg_a21oi_2)
   models         cornerMOSlv.lib mos_ff, 1.32 V, -40 C
   table indices  as the kit twin sg13g2_a21oi_2 in sg13g2_stdcell_fast_1p32V_m40C.lib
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
library (extraguard_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (extraguard_ff) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : extraguard_ff;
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
    cell_leakage_power : 506.619;
    leakage_power () {
      value : 530.152;
      when : "!A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 261.781;
      when : "!A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 574.753;
      when : "!A1&A2&!B1&Y";
    }
    leakage_power () {
      value : 477.957;
      when : "!A1&A2&B1&!Y";
    }
    leakage_power () {
      value : 366.805;
      when : "A1&!A2&!B1&Y";
    }
    leakage_power () {
      value : 477.956;
      when : "A1&!A2&B1&!Y";
    }
    leakage_power () {
      value : 720.404;
      when : "A1&A2&!B1&!Y";
    }
    leakage_power () {
      value : 643.146;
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
            "0.0330143, 0.106526, 0.155035, 0.235012, 0.368767, 0.591518, 0.962705", \
            "0.0514456, 0.138633, 0.188665, 0.269301, 0.403387, 0.626277, 0.997647", \
            "0.0620083, 0.165267, 0.219432, 0.302853, 0.437932, 0.661158, 1.03236", \
            "0.0764337, 0.205379, 0.269478, 0.362516, 0.50465, 0.730799, 1.10256", \
            "0.0950888, 0.260163, 0.341023, 0.454653, 0.618205, 0.861374, 1.24193", \
            "0.117389, 0.332008, 0.435879, 0.581054, 0.785406, 1.07351, 1.49329", \
            "0.141146, 0.423896, 0.558992, 0.746449, 1.00922, 1.37488, 1.88542" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.027787, 0.127832, 0.196563, 0.31003, 0.500478, 0.81763, 1.34611", \
            "0.0431129, 0.135883, 0.200984, 0.311941, 0.500908, 0.81763, 1.34616", \
            "0.0551739, 0.152056, 0.214228, 0.320491, 0.504705, 0.818633, 1.34596", \
            "0.0748607, 0.185102, 0.247953, 0.349912, 0.525296, 0.829032, 1.34963", \
            "0.10742, 0.241113, 0.311568, 0.417943, 0.588997, 0.877256, 1.37645", \
            "0.16146, 0.329348, 0.414556, 0.538327, 0.723008, 1.01102, 1.48622", \
            "0.253592, 0.471217, 0.577469, 0.728901, 0.948712, 1.26949, 1.75815" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0293165, 0.0863057, 0.123703, 0.185375, 0.288521, 0.46033, 0.746681", \
            "0.0482724, 0.121842, 0.161966, 0.225094, 0.328705, 0.500641, 0.787084", \
            "0.0593994, 0.148639, 0.193842, 0.261454, 0.367854, 0.540674, 0.827141", \
            "0.0750649, 0.188517, 0.243652, 0.322229, 0.438809, 0.618527, 0.907554", \
            "0.0960697, 0.24431, 0.315016, 0.413411, 0.552828, 0.754812, 1.06058", \
            "0.122904, 0.320142, 0.412811, 0.540498, 0.718306, 0.965758, 1.31841", \
            "0.155726, 0.42047, 0.543974, 0.712821, 0.945653, 1.2652, 1.7061" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0203829, 0.0939753, 0.144899, 0.229356, 0.370681, 0.606233, 0.998508", \
            "0.0350048, 0.105577, 0.153014, 0.233715, 0.372187, 0.60667, 0.998634", \
            "0.0468174, 0.122673, 0.1691, 0.246709, 0.38038, 0.610282, 0.999897", \
            "0.0665914, 0.154754, 0.203596, 0.280784, 0.409323, 0.629501, 1.00919", \
            "0.0993826, 0.208628, 0.26479, 0.348523, 0.479326, 0.692519, 1.05505", \
            "0.153695, 0.296122, 0.365004, 0.463838, 0.609948, 0.832609, 1.18852", \
            "0.245851, 0.439351, 0.527908, 0.651088, 0.82746, 1.08355, 1.46578" \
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
            "0.0398037, 0.112692, 0.161219, 0.241169, 0.374909, 0.597565, 0.96859", \
            "0.0621582, 0.145694, 0.195358, 0.275767, 0.409641, 0.632324, 1.00348", \
            "0.0759185, 0.173491, 0.226838, 0.309712, 0.444451, 0.667405, 1.03838", \
            "0.0950736, 0.21597, 0.278534, 0.370377, 0.51171, 0.737346, 1.1087", \
            "0.121108, 0.274742, 0.353208, 0.464744, 0.626623, 0.868653, 1.24846", \
            "0.155815, 0.353388, 0.453576, 0.595357, 0.796835, 1.08266, 1.50085", \
            "0.201391, 0.45865, 0.58756, 0.769252, 1.02697, 1.38833, 1.89566" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0343473, 0.135097, 0.203901, 0.317595, 0.507974, 0.825053, 1.35347", \
            "0.0488386, 0.142617, 0.208091, 0.319339, 0.50826, 0.824904, 1.35345", \
            "0.0614795, 0.158286, 0.220905, 0.327592, 0.512237, 0.826162, 1.35292", \
            "0.0817643, 0.191133, 0.254104, 0.356489, 0.53231, 0.836495, 1.35688", \
            "0.113886, 0.247238, 0.317626, 0.42408, 0.595551, 0.884101, 1.38349", \
            "0.165422, 0.334869, 0.42028, 0.544121, 0.728857, 1.01726, 1.49276", \
            "0.250693, 0.472134, 0.579743, 0.732594, 0.953505, 1.27481, 1.7642" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0336754, 0.0900412, 0.127406, 0.189038, 0.292149, 0.463987, 0.750314", \
            "0.0527604, 0.120051, 0.159343, 0.222143, 0.325777, 0.497844, 0.784349", \
            "0.0638698, 0.143153, 0.185921, 0.251792, 0.35744, 0.530293, 0.817013", \
            "0.0781598, 0.179042, 0.229189, 0.30281, 0.41545, 0.593184, 0.882017", \
            "0.0955627, 0.230712, 0.294008, 0.382946, 0.512175, 0.705394, 1.0059", \
            "0.11787, 0.300957, 0.384982, 0.499638, 0.659664, 0.88675, 1.22024", \
            "0.143555, 0.392611, 0.506727, 0.660689, 0.870333, 1.15719, 1.55818" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0195567, 0.0939005, 0.144933, 0.229325, 0.370709, 0.606158, 0.998388", \
            "0.0289631, 0.100778, 0.149626, 0.231919, 0.371543, 0.606507, 0.998515", \
            "0.038611, 0.112127, 0.159937, 0.239886, 0.376429, 0.608524, 0.99951", \
            "0.057155, 0.135936, 0.183995, 0.262598, 0.394963, 0.620426, 1.00502", \
            "0.0905444, 0.180497, 0.231605, 0.312055, 0.443084, 0.661741, 1.03388", \
            "0.143895, 0.258263, 0.316896, 0.404582, 0.541836, 0.761559, 1.12357", \
            "0.228488, 0.386651, 0.461205, 0.566236, 0.720333, 0.954778, 1.32528" \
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
            "0.0468454, 0.119643, 0.168174, 0.248195, 0.381883, 0.604525, 0.975569", \
            "0.0672274, 0.145756, 0.195051, 0.275449, 0.40944, 0.63223, 1.00346", \
            "0.0791043, 0.166788, 0.218308, 0.300263, 0.434892, 0.658067, 1.02918", \
            "0.0946101, 0.199981, 0.257526, 0.345116, 0.483945, 0.708956, 1.08066", \
            "0.11507, 0.248157, 0.317116, 0.417883, 0.569843, 0.805303, 1.18258", \
            "0.143465, 0.315024, 0.40167, 0.525024, 0.704108, 0.967995, 1.36945", \
            "0.178042, 0.404311, 0.516914, 0.674402, 0.897381, 1.21438, 1.67463" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0339687, 0.135094, 0.203922, 0.317629, 0.50787, 0.824937, 1.35345", \
            "0.0424373, 0.139059, 0.206059, 0.318526, 0.508071, 0.82489, 1.35346", \
            "0.0523507, 0.148622, 0.213573, 0.323136, 0.510078, 0.825521, 1.35319", \
            "0.0714075, 0.171138, 0.235079, 0.340942, 0.522095, 0.831515, 1.35505", \
            "0.105027, 0.214521, 0.280662, 0.386688, 0.562136, 0.860497, 1.37073", \
            "0.15784, 0.288755, 0.362079, 0.475145, 0.654674, 0.947588, 1.43899", \
            "0.242884, 0.409534, 0.497468, 0.626653, 0.824399, 1.12994, 1.62073" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0243509, 0.055563, 0.0755388, 0.108295, 0.162973, 0.253968, 0.40552", \
            "0.0469408, 0.093214, 0.117176, 0.153137, 0.209673, 0.30127, 0.452883", \
            "0.0602427, 0.119297, 0.1483, 0.189798, 0.251524, 0.346737, 0.499758", \
            "0.0787624, 0.157445, 0.195221, 0.2474, 0.321099, 0.427863, 0.589558", \
            "0.103634, 0.210224, 0.26138, 0.331095, 0.426589, 0.558122, 0.744648", \
            "0.13653, 0.280828, 0.350824, 0.446158, 0.575665, 0.749754, 0.985625", \
            "0.180592, 0.373882, 0.469277, 0.599893, 0.77768, 1.01572, 1.33267" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0212279, 0.061409, 0.0889738, 0.135, 0.212464, 0.341562, 0.556886", \
            "0.0398298, 0.0782469, 0.103347, 0.145612, 0.218623, 0.344157, 0.557397", \
            "0.0545157, 0.0968306, 0.122489, 0.164181, 0.23422, 0.354751, 0.562895", \
            "0.0783636, 0.129717, 0.158344, 0.202226, 0.27254, 0.388456, 0.586997", \
            "0.116597, 0.184077, 0.219179, 0.270382, 0.347064, 0.465978, 0.658812", \
            "0.178001, 0.271474, 0.317806, 0.382588, 0.475175, 0.609838, 0.813102", \
            "0.278686, 0.411915, 0.475858, 0.563089, 0.68334, 0.851161, 1.08824" \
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
            "0.0395304, 0.111757, 0.160164, 0.240026, 0.373762, 0.596462, 0.967628", \
            "0.0578003, 0.137595, 0.186918, 0.267282, 0.401294, 0.624164, 0.995497", \
            "0.0673244, 0.158038, 0.209883, 0.291996, 0.426681, 0.649874, 1.02117", \
            "0.0788998, 0.189878, 0.248248, 0.336412, 0.475582, 0.700776, 1.07265", \
            "0.0940996, 0.235682, 0.306109, 0.40807, 0.560871, 0.796911, 1.17454", \
            "0.115682, 0.299041, 0.387963, 0.513151, 0.693797, 0.958858, 1.3611", \
            "0.140701, 0.38326, 0.499118, 0.659453, 0.884674, 1.20367, 1.66539" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0272859, 0.127847, 0.196567, 0.310034, 0.500504, 0.817626, 1.34616", \
            "0.0365793, 0.132263, 0.198946, 0.311006, 0.500725, 0.817659, 1.34615", \
            "0.0466611, 0.1423, 0.206843, 0.316044, 0.502933, 0.817757, 1.34615", \
            "0.0660334, 0.165182, 0.228878, 0.334289, 0.515092, 0.824393, 1.34746", \
            "0.0997088, 0.208538, 0.274568, 0.380199, 0.555651, 0.853599, 1.36368", \
            "0.15134, 0.282398, 0.355948, 0.468905, 0.648516, 0.941398, 1.43227", \
            "0.235348, 0.402214, 0.49069, 0.620427, 0.817745, 1.1229, 1.61439" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0241148, 0.0553043, 0.0752159, 0.107882, 0.162408, 0.253132, 0.404301", \
            "0.0464006, 0.0928354, 0.116789, 0.152696, 0.209109, 0.300477, 0.451705", \
            "0.0594017, 0.118753, 0.147775, 0.189238, 0.250895, 0.345918, 0.498596", \
            "0.0773246, 0.156548, 0.194385, 0.246585, 0.320245, 0.426913, 0.588335", \
            "0.100958, 0.208613, 0.259903, 0.329727, 0.425265, 0.556755, 0.743175", \
            "0.131127, 0.277625, 0.347959, 0.443592, 0.573369, 0.747574, 0.983532", \
            "0.16861, 0.367095, 0.463463, 0.594805, 0.773297, 1.01192, 1.32952" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0164837, 0.0560796, 0.0837213, 0.129865, 0.207296, 0.336431, 0.551943", \
            "0.0316228, 0.0725301, 0.0979732, 0.140442, 0.213549, 0.339213, 0.552536", \
            "0.0436983, 0.0903145, 0.116654, 0.158794, 0.229086, 0.349722, 0.557844", \
            "0.0635487, 0.121631, 0.151442, 0.196234, 0.267016, 0.383339, 0.581983", \
            "0.0956989, 0.173305, 0.210158, 0.262862, 0.340697, 0.460399, 0.653646", \
            "0.14778, 0.256439, 0.305448, 0.37257, 0.467088, 0.603003, 0.807249", \
            "0.234556, 0.390252, 0.458267, 0.549101, 0.672127, 0.842006, 1.0809" \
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
            "0.0354957, 0.0911359, 0.128338, 0.18969, 0.292376, 0.463338, 0.748355", \
            "0.0553973, 0.121199, 0.159878, 0.222015, 0.324966, 0.496221, 0.781315", \
            "0.0655248, 0.144475, 0.186692, 0.251686, 0.356212, 0.527863, 0.813364", \
            "0.0774344, 0.179261, 0.229634, 0.302847, 0.414358, 0.590168, 0.876791", \
            "0.0926377, 0.226873, 0.291325, 0.381426, 0.51091, 0.702801, 1.00008", \
            "0.113652, 0.289974, 0.374438, 0.491093, 0.653925, 0.882918, 1.21528", \
            "0.136867, 0.371403, 0.483384, 0.637233, 0.849893, 1.14219, 1.54844" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0236375, 0.0994995, 0.151558, 0.237573, 0.381667, 0.621879, 1.02193", \
            "0.0353803, 0.106397, 0.155819, 0.23959, 0.382399, 0.62208, 1.02208", \
            "0.0473553, 0.119575, 0.167023, 0.247588, 0.386402, 0.623009, 1.02245", \
            "0.0690363, 0.147008, 0.194871, 0.272552, 0.405494, 0.634183, 1.02643", \
            "0.105283, 0.195936, 0.248275, 0.328887, 0.458955, 0.677896, 1.05409", \
            "0.159826, 0.275019, 0.33726, 0.429275, 0.569496, 0.790236, 1.15082", \
            "0.248034, 0.398598, 0.477903, 0.591713, 0.756649, 1.00092, 1.37675" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261741, 0.0570049, 0.0768764, 0.109535, 0.164036, 0.254752, 0.405879", \
            "0.0499295, 0.0949111, 0.118662, 0.154428, 0.210761, 0.302099, 0.453299", \
            "0.0640791, 0.121289, 0.149958, 0.191158, 0.252635, 0.347561, 0.500202", \
            "0.0838112, 0.159969, 0.197219, 0.248939, 0.322248, 0.428685, 0.589982", \
            "0.110262, 0.21357, 0.263986, 0.332991, 0.427877, 0.558901, 0.745017", \
            "0.144631, 0.285384, 0.354403, 0.44867, 0.577279, 0.75064, 0.985948", \
            "0.18858, 0.379732, 0.474094, 0.60364, 0.780225, 1.01719, 1.3334" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0175724, 0.0573999, 0.0851492, 0.13133, 0.208796, 0.337917, 0.553402", \
            "0.0327758, 0.0736348, 0.0991307, 0.141688, 0.214902, 0.340571, 0.553946", \
            "0.0449757, 0.0914049, 0.117817, 0.159977, 0.230329, 0.351051, 0.559293", \
            "0.0649878, 0.122756, 0.152557, 0.197271, 0.268102, 0.384538, 0.583299", \
            "0.0971907, 0.174202, 0.211217, 0.26388, 0.341695, 0.461488, 0.654797", \
            "0.149035, 0.256324, 0.305355, 0.372762, 0.467557, 0.603766, 0.808225", \
            "0.23503, 0.388063, 0.456156, 0.546929, 0.671033, 0.841636, 1.08118" \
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
            "0.0468454, 0.119643, 0.168174, 0.248195, 0.381883, 0.604525, 0.975569", \
            "0.0672274, 0.145756, 0.195051, 0.275449, 0.40944, 0.63223, 1.00346", \
            "0.0791043, 0.166788, 0.218308, 0.300263, 0.434892, 0.658067, 1.02918", \
            "0.0946101, 0.199981, 0.257526, 0.345116, 0.483945, 0.708956, 1.08066", \
            "0.11507, 0.248157, 0.317116, 0.417883, 0.569843, 0.805303, 1.18258", \
            "0.143465, 0.315024, 0.40167, 0.525024, 0.704108, 0.967995, 1.36945", \
            "0.178042, 0.404311, 0.516914, 0.674402, 0.897381, 1.21438, 1.67463" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0339687, 0.135094, 0.203922, 0.317629, 0.50787, 0.824937, 1.35345", \
            "0.0424373, 0.139059, 0.206059, 0.318526, 0.508071, 0.82489, 1.35346", \
            "0.0523507, 0.148622, 0.213573, 0.323136, 0.510078, 0.825521, 1.35319", \
            "0.0714075, 0.171138, 0.235079, 0.340942, 0.522095, 0.831515, 1.35505", \
            "0.105283, 0.214521, 0.280662, 0.386688, 0.562136, 0.860497, 1.37073", \
            "0.159826, 0.288755, 0.362079, 0.475145, 0.654674, 0.947588, 1.43899", \
            "0.248034, 0.409534, 0.497468, 0.626653, 0.824399, 1.12994, 1.62073" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0261741, 0.0570049, 0.0768764, 0.109535, 0.164036, 0.254752, 0.405879", \
            "0.0499295, 0.0949111, 0.118662, 0.154428, 0.210761, 0.302099, 0.453299", \
            "0.0640791, 0.121289, 0.149958, 0.191158, 0.252635, 0.347561, 0.500202", \
            "0.0838112, 0.159969, 0.197219, 0.248939, 0.322248, 0.428685, 0.589982", \
            "0.110262, 0.21357, 0.263986, 0.332991, 0.427877, 0.558901, 0.745017", \
            "0.144631, 0.285384, 0.354403, 0.44867, 0.577279, 0.75064, 0.985948", \
            "0.18858, 0.379732, 0.474094, 0.60364, 0.780225, 1.01719, 1.3334" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0212279, 0.061409, 0.0889738, 0.135, 0.212464, 0.341562, 0.556886", \
            "0.0398298, 0.0782469, 0.103347, 0.145612, 0.218623, 0.344157, 0.557397", \
            "0.0545157, 0.0968306, 0.122489, 0.164181, 0.23422, 0.354751, 0.562895", \
            "0.0783636, 0.129717, 0.158344, 0.202226, 0.27254, 0.388456, 0.586997", \
            "0.116597, 0.184077, 0.219179, 0.270382, 0.347064, 0.465978, 0.658812", \
            "0.178001, 0.271474, 0.317806, 0.382588, 0.475175, 0.609838, 0.813102", \
            "0.278686, 0.411915, 0.475858, 0.563089, 0.68334, 0.851161, 1.08824" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0112879, 0.0126806, 0.0128313, 0.0129307, 0.0129925, 0.0130287, 0.0130467", \
            "0.0111628, 0.0118622, 0.0121645, 0.0124426, 0.0126759, 0.0128401, 0.012947", \
            "0.0122626, 0.0119633, 0.0121229, 0.0123323, 0.012539, 0.0127335, 0.0128733", \
            "0.0151132, 0.0132535, 0.0129752, 0.0128319, 0.0128059, 0.012819, 0.0128918", \
            "0.0216802, 0.0175458, 0.0164385, 0.015431, 0.0146323, 0.0140377, 0.0136038", \
            "0.0358733, 0.0285359, 0.026112, 0.0235466, 0.0210326, 0.0188276, 0.0170229", \
            "0.0654976, 0.0540221, 0.0495892, 0.0445146, 0.0390102, 0.0334767, 0.0283629" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0104487, 0.0117658, 0.0118992, 0.0119867, 0.0120417, 0.0120743, 0.0120911", \
            "0.00995921, 0.0110448, 0.0113684, 0.0116307, 0.0118469, 0.0119954, 0.0120867", \
            "0.0108449, 0.0110004, 0.0112564, 0.0115204, 0.0117241, 0.0119082, 0.0120365", \
            "0.0135121, 0.0119354, 0.0118341, 0.0118556, 0.0119301, 0.0119857, 0.0120468", \
            "0.0199704, 0.0156565, 0.0147081, 0.0139397, 0.0133871, 0.0130008, 0.0127032", \
            "0.0341183, 0.026003, 0.0234954, 0.0210504, 0.018849, 0.0170373, 0.0156038", \
            "0.063738, 0.0510416, 0.0460914, 0.0406073, 0.0350544, 0.0298932, 0.0254076" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.012135, 0.0128633, 0.0129662, 0.0130494, 0.0131172, 0.0131737, 0.0132209", \
            "0.0120027, 0.0124038, 0.0125706, 0.0127343, 0.0128839, 0.0130009, 0.0130912", \
            "0.0130432, 0.0126744, 0.0127127, 0.0127884, 0.0128754, 0.0129836, 0.0130725", \
            "0.0158221, 0.0141149, 0.013766, 0.0135055, 0.0133389, 0.0132238, 0.0132029", \
            "0.0222734, 0.0185823, 0.0174434, 0.0163547, 0.0154272, 0.014678, 0.0141006", \
            "0.0361877, 0.0299306, 0.0275097, 0.0248568, 0.0221991, 0.0198135, 0.0178143", \
            "0.0651121, 0.0559373, 0.0517932, 0.0467172, 0.0409862, 0.0351397, 0.029702" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0163779, 0.0174452, 0.017548, 0.0176149, 0.0176576, 0.0176823, 0.0176941", \
            "0.015357, 0.0166698, 0.0169989, 0.0172564, 0.0174653, 0.0176071, 0.0176932", \
            "0.0156332, 0.0163895, 0.016724, 0.0170425, 0.0172792, 0.0174793, 0.0176183", \
            "0.0173387, 0.0167811, 0.0168894, 0.0170986, 0.017294, 0.0174388, 0.0175485", \
            "0.0227662, 0.0195595, 0.0189679, 0.018546, 0.0182867, 0.0181423, 0.0180144", \
            "0.0361256, 0.0287513, 0.0265901, 0.0245773, 0.022856, 0.0214874, 0.0204235", \
            "0.0647814, 0.0525995, 0.0478786, 0.0427043, 0.0375934, 0.0330101, 0.0291573" \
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
            "0.0188163, 0.0195643, 0.0196901, 0.0197939, 0.0198786, 0.0199486, 0.0200084", \
            "0.0182845, 0.0189493, 0.0191715, 0.0193948, 0.0195999, 0.0197631, 0.0198891", \
            "0.0185115, 0.0188416, 0.0190261, 0.0192302, 0.0194325, 0.0196371, 0.0198017", \
            "0.020034, 0.0194876, 0.019448, 0.0194603, 0.0195359, 0.019621, 0.0197534", \
            "0.0254951, 0.0227726, 0.0220906, 0.021473, 0.0209531, 0.0205937, 0.0203154", \
            "0.0395466, 0.0331877, 0.0310849, 0.0289198, 0.0268458, 0.0249917, 0.0234915", \
            "0.0700337, 0.0592603, 0.0549574, 0.0500259, 0.0447367, 0.0395094, 0.034741" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0189744, 0.0194914, 0.0195858, 0.0196729, 0.0197522, 0.0198242, 0.01987", \
            "0.0187233, 0.0191504, 0.019287, 0.019413, 0.0195083, 0.0196232, 0.0197173", \
            "0.019647, 0.0194253, 0.0194713, 0.0195364, 0.0196047, 0.0196342, 0.0196936", \
            "0.0224128, 0.0208188, 0.0205197, 0.0202914, 0.020151, 0.0200377, 0.0199267", \
            "0.0291477, 0.0253193, 0.0241872, 0.0231394, 0.022258, 0.0215852, 0.0210458", \
            "0.0439632, 0.0372205, 0.0346263, 0.0318364, 0.0291325, 0.0267794, 0.0248315", \
            "0.0749982, 0.0649602, 0.0603923, 0.0548276, 0.0485993, 0.0424079, 0.0369048" \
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
            "0.0176931, 0.018404, 0.0184905, 0.018548, 0.0185842, 0.0186037, 0.0186122", \
            "0.017143, 0.0177463, 0.0179443, 0.0181322, 0.0182973, 0.0184154, 0.018493", \
            "0.0174186, 0.0176369, 0.0177945, 0.0179686, 0.0181313, 0.0182924, 0.0184104", \
            "0.019146, 0.018312, 0.0182356, 0.0182105, 0.0182503, 0.0182942, 0.0183813", \
            "0.025077, 0.0217203, 0.0209535, 0.0202727, 0.0197068, 0.0193072, 0.01899", \
            "0.0396698, 0.0324126, 0.030141, 0.0278489, 0.0256901, 0.0237805, 0.0222455", \
            "0.0707088, 0.0588649, 0.0543259, 0.0491927, 0.043754, 0.0384355, 0.0336227" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0134749, 0.0139922, 0.014085, 0.014168, 0.0142443, 0.0143133, 0.0143768", \
            "0.0132282, 0.0136597, 0.0137984, 0.0139264, 0.014022, 0.0141273, 0.0142167", \
            "0.0141592, 0.0139413, 0.0139925, 0.0140602, 0.0141304, 0.0141622, 0.0142223", \
            "0.0169381, 0.0153446, 0.015049, 0.0148327, 0.0146893, 0.0145885, 0.0144832", \
            "0.0236985, 0.0198649, 0.0187408, 0.0177048, 0.0168337, 0.0161591, 0.0156435", \
            "0.0385572, 0.0317849, 0.0291967, 0.0264156, 0.0237285, 0.0213963, 0.0195147", \
            "0.0696629, 0.0595726, 0.055011, 0.0494641, 0.0432685, 0.0371234, 0.0316407" \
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
            "0.0242572, 0.0249535, 0.0250395, 0.0250968, 0.0251321, 0.0251513, 0.025158", \
            "0.0237002, 0.0242997, 0.0244963, 0.0246624, 0.0248262, 0.0249538, 0.0250346", \
            "0.0239811, 0.0241936, 0.0243519, 0.0245271, 0.0246616, 0.0247954, 0.0249349", \
            "0.0257428, 0.0249021, 0.0248182, 0.0247827, 0.0248191, 0.0248371, 0.0248344", \
            "0.0317746, 0.0283981, 0.027615, 0.0269042, 0.0263125, 0.025896, 0.0255596", \
            "0.0465801, 0.0393224, 0.0370023, 0.0346582, 0.0324309, 0.0304947, 0.0288806", \
            "0.0780502, 0.0662651, 0.0616743, 0.0564408, 0.0508788, 0.0454386, 0.0404949" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0103096, 0.0108107, 0.0108966, 0.010969, 0.0110314, 0.0110834, 0.0111288", \
            "0.00993675, 0.0103923, 0.0105523, 0.0106997, 0.0108081, 0.0109199, 0.0110044", \
            "0.0108204, 0.0106376, 0.0107027, 0.0107932, 0.0108836, 0.0109288, 0.0109958", \
            "0.0135467, 0.0120518, 0.0117564, 0.0115443, 0.0114132, 0.0113252, 0.011228", \
            "0.020273, 0.0166608, 0.0155438, 0.0144937, 0.013602, 0.0129118, 0.0123857", \
            "0.0351889, 0.0287719, 0.0262392, 0.0234703, 0.0207455, 0.0183447, 0.0163889", \
            "0.0665894, 0.0569505, 0.0525169, 0.047062, 0.0408843, 0.0346675, 0.029035" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0242572, 0.0249535, 0.0250395, 0.0250968, 0.0251321, 0.0251513, 0.025158", \
            "0.0237002, 0.0242997, 0.0244963, 0.0246624, 0.0248262, 0.0249538, 0.0250346", \
            "0.0239811, 0.0241936, 0.0243519, 0.0245271, 0.0246616, 0.0247954, 0.0249349", \
            "0.0257428, 0.0249021, 0.0248182, 0.0247827, 0.0248191, 0.0248371, 0.0248344", \
            "0.0317746, 0.0283981, 0.027615, 0.0269042, 0.0263125, 0.025896, 0.0255596", \
            "0.0465801, 0.0393224, 0.0370023, 0.0346582, 0.0324309, 0.0304947, 0.0288806", \
            "0.0780502, 0.0662651, 0.0616743, 0.0564408, 0.0508788, 0.0454386, 0.0404949" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0189744, 0.0194914, 0.0195858, 0.0196729, 0.0197522, 0.0198242, 0.01987", \
            "0.0187233, 0.0191504, 0.019287, 0.019413, 0.0195083, 0.0196232, 0.0197173", \
            "0.019647, 0.0194253, 0.0194713, 0.0195364, 0.0196047, 0.0196342, 0.0196936", \
            "0.0224128, 0.0208188, 0.0205197, 0.0202914, 0.020151, 0.0200377, 0.0199267", \
            "0.0291477, 0.0253193, 0.0241872, 0.0231394, 0.022258, 0.0215852, 0.0210458", \
            "0.0439632, 0.0372205, 0.0346263, 0.0318364, 0.0291325, 0.0267794, 0.0248315", \
            "0.0749982, 0.0649602, 0.0603923, 0.0548276, 0.0485993, 0.0424079, 0.0369048" \
          );
        }
      }
    }
    pin (A1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00992824;
      rise_capacitance : 0.0101293;
      rise_capacitance_range (0.00851204, 0.0125379);
      fall_capacitance : 0.00972715;
      fall_capacitance_range (0.00825714, 0.0124395);
    }
    pin (A2) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0103638;
      rise_capacitance : 0.0109942;
      rise_capacitance_range (0.00934404, 0.0124828);
      fall_capacitance : 0.00973347;
      fall_capacitance_range (0.00849068, 0.0120907);
    }
    pin (B1) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00994379;
      rise_capacitance : 0.0098356;
      rise_capacitance_range (0.00844023, 0.0114094);
      fall_capacitance : 0.010052;
      fall_capacitance_range (0.00857256, 0.0116103);
    }
  }
}

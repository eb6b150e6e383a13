/* extraguard Liberty: exg_inv_2 at corner ff
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_inv_2.mag netlist/exg_inv_2.cdl lef/exg_inv_2.lef netlist/cells.tsv
                  scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_ff, 1.32 V, -40 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_fast_1p32V_m40C.lib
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
  cell (exg_inv_2) {
    area : 36.288;
    cell_leakage_power : 208.852;
    leakage_power () {
      value : 181.95;
      when : "!A&Y";
    }
    leakage_power () {
      value : 235.754;
      when : "A&!Y";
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
      function : "!A";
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
            "0.0142539, 0.0514987, 0.0744427, 0.112228, 0.175435, 0.280722, 0.456169", \
            "0.0238118, 0.0851682, 0.112576, 0.153277, 0.217774, 0.323395, 0.499058", \
            "0.0276997, 0.10752, 0.141078, 0.187787, 0.257031, 0.365137, 0.541336", \
            "0.0312004, 0.138149, 0.182473, 0.241613, 0.323533, 0.442168, 0.624485", \
            "0.0319382, 0.176386, 0.236846, 0.316633, 0.42327, 0.56806, 0.773452", \
            "0.0249062, 0.219669, 0.30226, 0.41176, 0.557465, 0.74991, 1.00786", \
            "0.000113, 0.260659, 0.373088, 0.522997, 0.723275, 0.988031, 1.33658" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00918221, 0.055873, 0.0893221, 0.145014, 0.238405, 0.39407, 0.653272", \
            "0.0220448, 0.0720397, 0.101937, 0.153022, 0.242264, 0.395267, 0.653743", \
            "0.0311179, 0.0905543, 0.120913, 0.170051, 0.254781, 0.402285, 0.656139", \
            "0.0460955, 0.122625, 0.15708, 0.208354, 0.290499, 0.430121, 0.672854", \
            "0.0712544, 0.174009, 0.217835, 0.278174, 0.36666, 0.504855, 0.73468", \
            "0.114933, 0.254731, 0.313334, 0.391916, 0.500171, 0.653892, 0.887399", \
            "0.194923, 0.38357, 0.463683, 0.569926, 0.712925, 0.90639, 1.17645" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0158731, 0.0555952, 0.0798795, 0.119863, 0.186742, 0.29815, 0.483784", \
            "0.0295941, 0.0928474, 0.121973, 0.165333, 0.233836, 0.345698, 0.531432", \
            "0.0377737, 0.118748, 0.153893, 0.203422, 0.277151, 0.392017, 0.578609", \
            "0.0499072, 0.157149, 0.202626, 0.264212, 0.350772, 0.476984, 0.670844", \
            "0.0679562, 0.211896, 0.272859, 0.354286, 0.464707, 0.616913, 0.835183", \
            "0.0954824, 0.289093, 0.371607, 0.48167, 0.629596, 0.827789, 1.09759", \
            "0.139671, 0.398769, 0.51074, 0.66012, 0.860909, 1.1286, 1.48552" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00893169, 0.0563501, 0.0899718, 0.146067, 0.240233, 0.397236, 0.658818", \
            "0.0213617, 0.0732188, 0.103876, 0.155557, 0.245213, 0.398927, 0.659211", \
            "0.0303172, 0.0913563, 0.122922, 0.173649, 0.259395, 0.407636, 0.662783", \
            "0.0452229, 0.122616, 0.158412, 0.211812, 0.296803, 0.438626, 0.682839", \
            "0.0703201, 0.172968, 0.217626, 0.280161, 0.372342, 0.515413, 0.750303", \
            "0.113975, 0.252866, 0.311502, 0.391154, 0.502508, 0.662419, 0.904885", \
            "0.193827, 0.381846, 0.460957, 0.566663, 0.71095, 0.909047, 1.18857" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00539091, 0.00673675, 0.00686649, 0.00694688, 0.00699347, 0.00701674, 0.00702332", \
            "0.00637185, 0.00628524, 0.00645878, 0.00662793, 0.00675235, 0.00685422, 0.00692634", \
            "0.00799461, 0.00670724, 0.00667701, 0.00672664, 0.00680636, 0.0068514, 0.00689969", \
            "0.0116372, 0.00849926, 0.00797622, 0.00760222, 0.00736847, 0.0072409, 0.00711584", \
            "0.0194352, 0.0136016, 0.0121772, 0.0108621, 0.00975493, 0.00892219, 0.00830536", \
            "0.0356178, 0.0261326, 0.0232188, 0.0201944, 0.0172518, 0.0146322, 0.012491", \
            "0.0686424, 0.0546264, 0.0495147, 0.0436958, 0.0374549, 0.0312512, 0.0255142" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00387686, 0.0055363, 0.00568843, 0.0057832, 0.00584043, 0.00587265, 0.00588972", \
            "0.00457254, 0.00484708, 0.00511037, 0.00535011, 0.00553549, 0.00567986, 0.00577134", \
            "0.00610804, 0.00508935, 0.00517229, 0.00533289, 0.00549642, 0.0056159, 0.00573026", \
            "0.00969649, 0.00660642, 0.00620305, 0.00596919, 0.005883, 0.005865, 0.00583402", \
            "0.0175149, 0.0113071, 0.00995973, 0.0087898, 0.0078718, 0.00723169, 0.0067937", \
            "0.033843, 0.0233692, 0.020337, 0.0173509, 0.0145894, 0.0122421, 0.010401", \
            "0.0672427, 0.0515832, 0.0459482, 0.0397369, 0.0333906, 0.0273931, 0.0220727" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0101098;
      rise_capacitance : 0.0102206;
      rise_capacitance_range (0.00879666, 0.012005);
      fall_capacitance : 0.00999909;
      fall_capacitance_range (0.00847952, 0.0118325);
    }
  }
}

/* extraguard Liberty: exg_inv_2 at corner sf
   generator      scripts/char.tcl (git fd1eeb6 (with uncommitted changes)), ngspice-45, one session, one thread
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_sf, 1.2 V, 25 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_typ_1p20V_25C.lib
   input edge     driver-shaped: kit sg13g2_inv_2 (20 ps input ramp) loading Cd, copied onto the
                  pin by an ideal unity buffer; Cd set per index so the pin's 20-80 % time equals
                  the index (within 0.05 %)
   delay 50 %->50 %, transitions 20-80 % (slew_derate_from_library 1)
   time step      1/20 of the faster of input and output edge; window until output and pin settle to 0.1 %
   internal power energy (pJ) per output edge: VDD/2 (Q_VDD + Q_VSS) - C_load VDD dV_out / 2, static
                  current times the window taken out
   capacitance    per point, charge into the pin until it has made 80 % of its swing / (0.8 VDD);
                  rise_/fall_capacitance the mean over the 49 points, _range their min and max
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
  cell (exg_inv_2) {
    area : 39.9168;
    cell_leakage_power : 264.216;
    leakage_power () {
      value : 100.923;
      when : "!A&Y";
    }
    leakage_power () {
      value : 427.509;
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
            "0.0189792, 0.0678338, 0.0995292, 0.151875, 0.239483, 0.385475, 0.628784", \
            "0.0330578, 0.105564, 0.139803, 0.193274, 0.28121, 0.427308, 0.670676", \
            "0.0381073, 0.134159, 0.174135, 0.23194, 0.322084, 0.468782, 0.712256", \
            "0.0408515, 0.175213, 0.227621, 0.297806, 0.397968, 0.550256, 0.79549", \
            "0.0357661, 0.226357, 0.300583, 0.395768, 0.522076, 0.69701, 0.95651", \
            "0.0111214, 0.278893, 0.386251, 0.523078, 0.699007, 0.927281, 1.23609", \
            "-0.057263, 0.313237, 0.466386, 0.664466, 0.919597, 1.2435, 1.65875" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0113641, 0.0772573, 0.123553, 0.200217, 0.328608, 0.542591, 0.899228", \
            "0.0273196, 0.0889115, 0.130851, 0.203667, 0.32966, 0.542753, 0.899232", \
            "0.0391609, 0.107763, 0.147483, 0.21568, 0.336239, 0.545121, 0.899663", \
            "0.0578707, 0.145158, 0.185994, 0.251144, 0.363442, 0.561023, 0.906097", \
            "0.0875678, 0.209691, 0.258673, 0.328492, 0.438009, 0.622093, 0.945157", \
            "0.136054, 0.311742, 0.379314, 0.467865, 0.590484, 0.775443, 1.07836", \
            "0.218653, 0.468847, 0.567276, 0.693251, 0.855343, 1.07373, 1.39004" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0245623, 0.0887578, 0.130168, 0.198497, 0.312813, 0.503285, 0.820706", \
            "0.0491929, 0.136489, 0.18085, 0.250576, 0.36531, 0.555903, 0.873394", \
            "0.0655515, 0.174978, 0.225144, 0.299612, 0.416928, 0.608215, 0.925765", \
            "0.0911922, 0.23687, 0.29892, 0.385647, 0.513612, 0.711315, 1.03089", \
            "0.13206, 0.331869, 0.414413, 0.524932, 0.678489, 0.899607, 1.23511", \
            "0.199167, 0.474516, 0.588672, 0.738632, 0.939116, 1.21174, 1.59711", \
            "0.314021, 0.691247, 0.850035, 1.05882, 1.33445, 1.69765, 2.18496" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0129452, 0.0928229, 0.148618, 0.24102, 0.395762, 0.653667, 1.08351", \
            "0.0280533, 0.105414, 0.156942, 0.245205, 0.397157, 0.653891, 1.08351", \
            "0.0395762, 0.124215, 0.174296, 0.258522, 0.404936, 0.656951, 1.08412", \
            "0.0580459, 0.160674, 0.212562, 0.295236, 0.434686, 0.675631, 1.09226", \
            "0.0876546, 0.22316, 0.28316, 0.371429, 0.510819, 0.741246, 1.13704", \
            "0.136202, 0.323207, 0.400572, 0.506559, 0.660412, 0.895807, 1.27851", \
            "0.219177, 0.479196, 0.585871, 0.726339, 0.917264, 1.18574, 1.5878" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00477602, 0.00572722, 0.00578357, 0.00579197, 0.00582558, 0.00580132, 0.00584326", \
            "0.0046158, 0.00523675, 0.00540996, 0.00554289, 0.00564611, 0.0057192, 0.00575334", \
            "0.0049711, 0.00509946, 0.00527413, 0.00543252, 0.00556409, 0.00565784, 0.00571651", \
            "0.00593202, 0.00527893, 0.00529112, 0.00539654, 0.00548533, 0.00557849, 0.00565992", \
            "0.00819831, 0.00630275, 0.00601685, 0.00581122, 0.00571902, 0.00570249, 0.0057189", \
            "0.0131781, 0.00938507, 0.00851039, 0.00773036, 0.00706445, 0.00661352, 0.00629225", \
            "0.0236983, 0.0171243, 0.0152622, 0.01337, 0.0115535, 0.0099544, 0.00869399" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00412191, 0.00544235, 0.0055253, 0.00556833, 0.0055942, 0.00562262, 0.00561618", \
            "0.00377541, 0.00472308, 0.00498619, 0.00520408, 0.00536001, 0.00546386, 0.00553619", \
            "0.00409265, 0.00447931, 0.00474028, 0.0049985, 0.00521192, 0.00535865, 0.00545806", \
            "0.00502977, 0.00453576, 0.00464116, 0.00483467, 0.0050256, 0.00524636, 0.00534737", \
            "0.00731537, 0.0054764, 0.00524222, 0.00513297, 0.00515324, 0.0052163, 0.00538005", \
            "0.01242, 0.00849306, 0.00765429, 0.00692154, 0.00634297, 0.00597064, 0.00576479", \
            "0.0232779, 0.0162678, 0.0143632, 0.0124719, 0.0107032, 0.00918633, 0.00806401" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.0106774;
      rise_capacitance : 0.010721;
      rise_capacitance_range (0.00956839, 0.0128331);
      fall_capacitance : 0.0106339;
      fall_capacitance_range (0.0093748, 0.0126496);
    }
  }
}

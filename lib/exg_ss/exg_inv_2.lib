/* extraguard Liberty: exg_inv_2 at corner ss
   generator      scripts/char.tcl, ngspice-45, one session, one thread
   inputs         as at git 30b11d00f821 (their last commit):
                  layout/exg_inv_2.mag netlist/exg_inv_2.cdl lef/exg_inv_2.lef netlist/cells.tsv
                  scripts/cell.tcl mk/char.mk scripts/char.tcl scripts/liberty.tcl
                  scripts/library.tcl scripts/kit.tcl
   netlist        exg_inv_2_pex.spice (exg_inv_2)
   models         cornerMOSlv.lib mos_ss, 1.08 V, 125 C
   table indices  as the kit twin sg13g2_inv_2 in sg13g2_stdcell_slow_1p08V_125C.lib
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
  cell (exg_inv_2) {
    area : 36.288;
    cell_leakage_power : 674.627;
    leakage_power () {
      value : 204.211;
      when : "!A&Y";
    }
    leakage_power () {
      value : 1145.04;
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
            "0.0270477, 0.111987, 0.168109, 0.260817, 0.41616, 0.67496, 1.10632", \
            "0.0512795, 0.155957, 0.213034, 0.306105, 0.461625, 0.720464, 1.15197", \
            "0.064654, 0.195267, 0.25605, 0.350882, 0.506737, 0.765869, 1.19731", \
            "0.0809776, 0.259802, 0.332103, 0.435773, 0.596333, 0.856572, 1.28814", \
            "0.0979677, 0.355306, 0.452073, 0.58047, 0.761721, 1.03441, 1.47014", \
            "0.110312, 0.483666, 0.623239, 0.80059, 1.0335, 1.35234, 1.81952", \
            "0.106581, 0.640628, 0.846518, 1.10574, 1.43525, 1.85895, 2.42574" \
          );
        }
        rise_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0153959, 0.132446, 0.212881, 0.346151, 0.568867, 0.940565, 1.55974", \
            "0.0319144, 0.138236, 0.215581, 0.346926, 0.569198, 0.940933, 1.56017", \
            "0.0463059, 0.153513, 0.225991, 0.352197, 0.57092, 0.940945, 1.56027", \
            "0.0698759, 0.190869, 0.259507, 0.376805, 0.584639, 0.946377, 1.56153", \
            "0.106897, 0.26455, 0.335571, 0.448538, 0.641201, 0.980771, 1.57607", \
            "0.165449, 0.391545, 0.478463, 0.601251, 0.791124, 1.10686, 1.66103", \
            "0.261501, 0.595545, 0.717754, 0.8748, 1.09131, 1.41414, 1.937" \
          );
        }
        cell_fall (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0308277, 0.125195, 0.187135, 0.289504, 0.460913, 0.746544, 1.22261", \
            "0.0590547, 0.175394, 0.238841, 0.341754, 0.513316, 0.799013, 1.27518", \
            "0.0774097, 0.21947, 0.287588, 0.393106, 0.565444, 0.851325, 1.32746", \
            "0.104255, 0.29272, 0.373066, 0.489172, 0.668152, 0.956197, 1.43254", \
            "0.142543, 0.406257, 0.510615, 0.652202, 0.854853, 1.15935, 1.64247", \
            "0.197548, 0.573495, 0.718761, 0.907873, 1.16251, 1.5176, 2.03997", \
            "0.279049, 0.812226, 1.02124, 1.28881, 1.63671, 2.0954, 2.7229" \
          );
        }
        fall_transition (exg_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0160345, 0.138277, 0.222496, 0.36184, 0.595324, 0.984307, 1.63264", \
            "0.0321527, 0.146239, 0.226656, 0.363388, 0.59553, 0.984108, 1.63255", \
            "0.0460497, 0.16354, 0.239852, 0.371257, 0.598825, 0.985049, 1.63257", \
            "0.0691096, 0.202324, 0.276891, 0.401255, 0.617792, 0.993614, 1.63459", \
            "0.105671, 0.275594, 0.355011, 0.478859, 0.684907, 1.03963, 1.6581", \
            "0.163531, 0.400529, 0.495972, 0.632727, 0.842972, 1.18462, 1.76636", \
            "0.258004, 0.602016, 0.731373, 0.902354, 1.14304, 1.50178, 2.0719" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00377534, 0.00451131, 0.00451936, 0.00451704, 0.00451175, 0.00450461, 0.00449526", \
            "0.00340319, 0.0041385, 0.00425493, 0.00434159, 0.00440044, 0.0044343, 0.00445089", \
            "0.00345498, 0.00397102, 0.00412133, 0.00423407, 0.00432254, 0.00438401, 0.00441938", \
            "0.00373024, 0.00384271, 0.00397699, 0.00411484, 0.00422075, 0.00429763, 0.00436196", \
            "0.00448879, 0.00396231, 0.00398102, 0.00405408, 0.00415535, 0.0042379, 0.00427393", \
            "0.00628293, 0.00475131, 0.00452326, 0.00437234, 0.00430879, 0.00431064, 0.00433411", \
            "0.0102515, 0.00712341, 0.00644726, 0.00583519, 0.00533031, 0.00497074, 0.00475311" \
          );
        }
        fall_power (exg_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00302266, 0.00388328, 0.00389672, 0.0038998, 0.00389864, 0.00389575, 0.00389164", \
            "0.00250118, 0.00344656, 0.00359592, 0.00370422, 0.00377462, 0.00381882, 0.00384453", \
            "0.00253251, 0.00323186, 0.00342328, 0.00357197, 0.0036871, 0.00376232, 0.00380862", \
            "0.00280313, 0.00304562, 0.00322896, 0.00341053, 0.00355026, 0.00366938, 0.00374776", \
            "0.00357177, 0.00312622, 0.00318475, 0.00330395, 0.00345201, 0.0035653, 0.00366273", \
            "0.00539115, 0.00393385, 0.00372282, 0.00360064, 0.0035752, 0.00362075, 0.00367095", \
            "0.00940358, 0.00641012, 0.00573915, 0.00512996, 0.00463534, 0.00429594, 0.00410195" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      max_transition : 2.5074;
      capacitance : 0.00867094;
      rise_capacitance : 0.00876712;
      rise_capacitance_range (0.00755375, 0.0109977);
      fall_capacitance : 0.00857475;
      fall_capacitance_range (0.00740115, 0.0108358);
    }
  }
}

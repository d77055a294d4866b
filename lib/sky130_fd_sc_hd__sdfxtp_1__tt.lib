/* written by `dose-trace build`: one cell of the full build's library, committed in lib/ as a sample that signoff's rebuilt check compares with each new build; do not edit */
library ("dose_trace__tt") {
  /* trap densities in cm^-2 of corner tt (process tt)
       nfet_01v8: dn_ot 0, dn_it 0, dn_sw 0
       nfet_01v8_lvt: dn_ot 0, dn_it 0, dn_sw 0
       nfet_g5v0d10v5: dn_ot 0, dn_it 0, dn_sw 0
       pfet_01v8_hvt: dn_ot 0, dn_it 0, dn_sw 0
       special_nfet_01v8: dn_ot 0, dn_it 0, dn_sw 0
  */
  define (dn_ot_nfet_01v8, library, float);
  define (dn_it_nfet_01v8, library, float);
  define (dn_sw_nfet_01v8, library, float);
  define (dn_ot_nfet_01v8_lvt, library, float);
  define (dn_it_nfet_01v8_lvt, library, float);
  define (dn_sw_nfet_01v8_lvt, library, float);
  define (dn_ot_nfet_g5v0d10v5, library, float);
  define (dn_it_nfet_g5v0d10v5, library, float);
  define (dn_sw_nfet_g5v0d10v5, library, float);
  define (dn_ot_pfet_01v8_hvt, library, float);
  define (dn_it_pfet_01v8_hvt, library, float);
  define (dn_sw_pfet_01v8_hvt, library, float);
  define (dn_ot_special_nfet_01v8, library, float);
  define (dn_it_special_nfet_01v8, library, float);
  define (dn_sw_special_nfet_01v8, library, float);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt";
  dn_ot_nfet_01v8 : 0;
  dn_it_nfet_01v8 : 0;
  dn_sw_nfet_01v8 : 0;
  dn_ot_nfet_01v8_lvt : 0;
  dn_it_nfet_01v8_lvt : 0;
  dn_sw_nfet_01v8_lvt : 0;
  dn_ot_nfet_g5v0d10v5 : 0;
  dn_it_nfet_g5v0d10v5 : 0;
  dn_sw_nfet_g5v0d10v5 : 0;
  dn_ot_pfet_01v8_hvt : 0;
  dn_it_pfet_01v8_hvt : 0;
  dn_sw_pfet_01v8_hvt : 0;
  dn_ot_special_nfet_01v8 : 0;
  dn_it_special_nfet_01v8 : 0;
  dn_sw_special_nfet_01v8 : 0;
  lu_table_template ("del_7x7_1") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
    index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
  }
  lu_table_template ("vio_3x3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.01, 0.5, 1.5");
  }
  lu_table_template ("pulse_3_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.5, 1.5");
  }
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752;
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.002036814;
      rise_capacitance : 0.002036356;
      fall_capacitance : 0.002037272;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.1611328, 0.3125, 0.4462891");
        }
        fall_constraint ("pulse_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.2636719, 0.5078125, 0.9208984");
        }
      }
    }
    pin ("D") {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001796639;
      rise_capacitance : 0.001795389;
      fall_capacitance : 0.001797889;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1345703, 0.2644531, 0.3894531", \
            "0.05449219, 0.1824219, 0.2859375", \
            "0.05253906, 0.1765625, 0.2722656");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.2107422, 0.4148438, 0.7351562", \
            "0.09941406, 0.2996094, 0.6238281", \
            "0.03105469, 0.2322266, 0.5525391");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.04863281, -0.1980469, -0.2859375", \
            "-0.02421875, -0.1433594, -0.2351562", \
            "-0.028125, -0.1492187, -0.2341797");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.08867187, -0.2761719, -0.5037109", \
            "-0.006640625, -0.2029297, -0.4851562", \
            "0.05195313, -0.1472656, -0.4382813");
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      nextstate_type : "scan_in";
      capacitance : 0.001684608;
      rise_capacitance : 0.001685711;
      fall_capacitance : 0.001683506;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1619141, 0.2830078, 0.41875", \
            "0.0828125, 0.2039062, 0.3230469", \
            "0.07890625, 0.2009766, 0.3162109");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.2800781, 0.4636719, 0.7654297", \
            "0.1658203, 0.3474609, 0.6560547", \
            "0.09941406, 0.2820313, 0.5896484");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.06816406, -0.2078125, -0.3113281", \
            "-0.04667969, -0.1609375, -0.2703125", \
            "-0.05253906, -0.1697266, -0.2751953");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.121875, -0.29375, -0.5261719", \
            "-0.05546875, -0.2322266, -0.5046875", \
            "-0.007617187, -0.1873047, -0.4695313");
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      nextstate_type : "scan_enable";
      capacitance : 0.004221314;
      rise_capacitance : 0.004216867;
      fall_capacitance : 0.004225761;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.2917969, 0.3572266, 0.4216797", \
            "0.16875, 0.2517578, 0.3201172", \
            "0.1023437, 0.2, 0.3083984");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.2234375, 0.403125, 0.6833984", \
            "0.1316406, 0.3171875, 0.5740234", \
            "0.1277344, 0.3132812, 0.5339844");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.05644531, -0.2126953, -0.2595703", \
            "-0.0359375, -0.1550781, -0.1833984", \
            "-0.0125, -0.1023437, -0.1306641");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.09746094, -0.2654297, -0.4841797", \
            "-0.01347656, -0.1863281, -0.4421875", \
            "0.04609375, -0.1296875, -0.3914063");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.1415539;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.2695193, 0.2764815, 0.2926779, 0.3317708, 0.4297397, 0.6782209, 1.31399", \
            "0.2723966, 0.2793598, 0.2955595, 0.3346656, 0.4326929, 0.6812404, 1.316352", \
            "0.2798742, 0.2868368, 0.3030389, 0.3421496, 0.4402023, 0.6888921, 1.324173", \
            "0.2992971, 0.3062594, 0.3224629, 0.3615754, 0.459638, 0.7083868, 1.344136", \
            "0.3435244, 0.3504881, 0.3666914, 0.4058042, 0.5038713, 0.7526466, 1.38843", \
            "0.4111321, 0.4181012, 0.4343057, 0.473416, 0.5714808, 0.8202679, 1.456099", \
            "0.4926905, 0.4996706, 0.5158806, 0.5549757, 0.6530367, 0.9018466, 1.537705");
        }
        cell_fall ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.2819657, 0.2870739, 0.2976027, 0.3186544, 0.3636708, 0.4717812, 0.7356714", \
            "0.2850097, 0.290119, 0.3006515, 0.3217166, 0.3667917, 0.4749856, 0.7383661", \
            "0.2928431, 0.2979524, 0.308487, 0.3295562, 0.3746562, 0.4830345, 0.7470799", \
            "0.3128267, 0.3179356, 0.3284717, 0.3495422, 0.3946524, 0.5032019, 0.7691372", \
            "0.3570363, 0.3621471, 0.3726832, 0.3937543, 0.4388685, 0.5475791, 0.8161505", \
            "0.4222428, 0.4273574, 0.4378969, 0.4589728, 0.5040928, 0.6129329, 0.8856288", \
            "0.498675, 0.5037955, 0.5143461, 0.5354347, 0.5805667, 0.6894581, 0.9659807");
        }
        rise_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.02524652, 0.03258577, 0.05209058, 0.1045348, 0.2418441, 0.5948155, 1.499997", \
            "0.02524653, 0.03258568, 0.05209022, 0.1045349, 0.2418438, 0.5948153, 1.499995", \
            "0.02524699, 0.03258593, 0.05209019, 0.1045347, 0.2418441, 0.5948154, 1.499998", \
            "0.02524851, 0.03258767, 0.05209136, 0.1045355, 0.2418441, 0.5948151, 1.499999", \
            "0.02525826, 0.0325943, 0.05209455, 0.1045358, 0.2418451, 0.5948166, 1.5", \
            "0.02530522, 0.03263507, 0.0521208, 0.1045453, 0.2418497, 0.594816, 1.499999", \
            "0.02549921, 0.03277736, 0.05220088, 0.104571, 0.2418598, 0.5948235, 1.500006");
        }
        fall_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.01804234, 0.02160254, 0.02991812, 0.04998611, 0.1018967, 0.2413667, 0.605465", \
            "0.0180431, 0.02160288, 0.02991898, 0.04998746, 0.1018974, 0.2413627, 0.6054689", \
            "0.01804362, 0.02160449, 0.02991876, 0.04998566, 0.1018951, 0.2413586, 0.6054597", \
            "0.01804499, 0.02160557, 0.02992033, 0.04998486, 0.1018962, 0.2413584, 0.6054674", \
            "0.01804872, 0.02161117, 0.02992178, 0.04998964, 0.1018934, 0.2413538, 0.6054589", \
            "0.01807009, 0.02163132, 0.02994286, 0.04999855, 0.1018994, 0.2413589, 0.6054752", \
            "0.01817326, 0.02172043, 0.03003614, 0.05007048, 0.1019289, 0.2413689, 0.6054872");
        }
      }
    }
  }
}

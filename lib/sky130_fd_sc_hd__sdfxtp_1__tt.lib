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
  lu_table_template ("ecsm_thresholds") {
    variable_1 : "normalized_voltage";
    index_1 ("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9");
  }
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
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.2523961, 0.2575178, 0.2617929, 0.2657167, 0.2695193, 0.2733622, 0.2774939, 0.2827643, 0.2916542", \
              "0.2551733, 0.2613363, 0.2666187, 0.2715845, 0.2764815, 0.2815056, 0.2869783, 0.2939221, 0.3052457", \
              "0.2606225, 0.2693252, 0.2771898, 0.2848683, 0.2926779, 0.3008911, 0.3099874, 0.3214158, 0.3394212", \
              "0.2708592, 0.286056, 0.3008316, 0.3159575, 0.3317708, 0.3486404, 0.3673983, 0.3905908, 0.4260793", \
              "0.2913516, 0.3242111, 0.3579242, 0.3929573, 0.4297397, 0.4690354, 0.5126735, 0.5660552, 0.6464704", \
              "0.3384686, 0.4185764, 0.5013825, 0.5875961, 0.6782209, 0.7750908, 0.8825867, 1.013392, 1.209077", \
              "0.4572748, 0.6588873, 0.8676956, 1.085252, 1.31399, 1.558493, 1.82967, 2.158884, 2.649982", \
              "0.2552735, 0.2603954, 0.2646702, 0.268594, 0.2723966, 0.2762396, 0.2803711, 0.2856419, 0.2945314", \
              "0.258052, 0.2642148, 0.269497, 0.2744628, 0.2793598, 0.2843839, 0.2898567, 0.2968005, 0.3081237", \
              "0.2635037, 0.272207, 0.2800715, 0.2877499, 0.2955595, 0.3037727, 0.312869, 0.3242972, 0.3423028", \
              "0.273754, 0.2889511, 0.3037266, 0.3188527, 0.3346656, 0.3515354, 0.3702928, 0.393486, 0.4289746", \
              "0.2943045, 0.3271641, 0.3608771, 0.3959101, 0.4326929, 0.4719879, 0.515627, 0.5690079, 0.6494242", \
              "0.3414878, 0.4215961, 0.5044018, 0.5906151, 0.6812404, 0.7781099, 0.8856062, 1.016411, 1.212093", \
              "0.4596371, 0.6612495, 0.8700577, 1.087614, 1.316352, 1.560855, 1.832032, 2.161245, 2.652343", \
              "0.2627512, 0.2678727, 0.272148, 0.2760717, 0.2798742, 0.2837172, 0.2878488, 0.2931197, 0.302009", \
              "0.265529, 0.2716918, 0.276974, 0.2819398, 0.2868368, 0.2918609, 0.2973336, 0.3042777, 0.3156005", \
              "0.2709833, 0.2796863, 0.2875508, 0.2952292, 0.3030389, 0.311252, 0.3203483, 0.3317765, 0.3497819", \
              "0.2812378, 0.296435, 0.3112104, 0.3263364, 0.3421496, 0.3590192, 0.3777769, 0.4009697, 0.4364581", \
              "0.3018139, 0.3346736, 0.3683865, 0.4034198, 0.4402023, 0.4794976, 0.5231362, 0.5765176, 0.6569342", \
              "0.34914, 0.4292478, 0.5120535, 0.598267, 0.6888921, 0.7857629, 0.8932569, 1.024063, 1.219748", \
              "0.4674552, 0.6690675, 0.8778752, 1.095432, 1.324173, 1.568673, 1.839852, 2.169066, 2.660161", \
              "0.2821719, 0.287294, 0.2915699, 0.2954942, 0.2992971, 0.3031405, 0.307272, 0.3125425, 0.3214326", \
              "0.284949, 0.2911131, 0.296396, 0.3013621, 0.3062594, 0.3112837, 0.3167569, 0.3237008, 0.3350238", \
              "0.2904059, 0.2991096, 0.3069744, 0.3146531, 0.3224629, 0.3306762, 0.3397728, 0.3512009, 0.3692064", \
              "0.3006627, 0.3158607, 0.3306363, 0.3457624, 0.3615754, 0.3784451, 0.3972027, 0.4203962, 0.4558847", \
              "0.3212495, 0.3541091, 0.3878218, 0.4228552, 0.459638, 0.4989334, 0.5425722, 0.5959532, 0.6763684", \
              "0.3686345, 0.4487427, 0.531548, 0.617762, 0.7083868, 0.8052576, 0.9127531, 1.043558, 1.239244", \
              "0.4874195, 0.689032, 0.8978401, 1.115396, 1.344136, 1.588638, 1.859813, 2.189031, 2.680118", \
              "0.3263909, 0.3315163, 0.3357949, 0.3397206, 0.3435244, 0.3473688, 0.3515019, 0.3567745, 0.3656632", \
              "0.3291702, 0.3353376, 0.3406227, 0.3455899, 0.3504881, 0.3555132, 0.3609868, 0.3679319, 0.3792544", \
              "0.3346275, 0.3433356, 0.3512019, 0.3588813, 0.3666914, 0.3749051, 0.3840023, 0.3954301, 0.4134355", \
              "0.3448886, 0.3600888, 0.3748648, 0.389991, 0.4058042, 0.4226739, 0.441432, 0.4646246, 0.5001127", \
              "0.3654821, 0.3983423, 0.4320551, 0.4670883, 0.5038713, 0.5431662, 0.586806, 0.6401874, 0.7206035", \
              "0.4128941, 0.4930025, 0.5758087, 0.6620217, 0.7526466, 0.849518, 0.9570127, 1.087819, 1.283504", \
              "0.5317141, 0.7333263, 0.9421334, 1.159692, 1.38843, 1.632932, 1.904111, 2.233326, 2.724413", \
              "0.393942, 0.3990915, 0.4033846, 0.4073207, 0.4111321, 0.4149822, 0.4191219, 0.4243967, 0.4332894", \
              "0.3967335, 0.4029235, 0.408221, 0.4131971, 0.4181012, 0.4231302, 0.4286085, 0.4355586, 0.4468793", \
              "0.4022042, 0.4109314, 0.4188079, 0.4264924, 0.4343057, 0.4425217, 0.4516214, 0.4630522, 0.4810556", \
              "0.4124803, 0.4276946, 0.4424742, 0.4576016, 0.473416, 0.4902858, 0.5090465, 0.5322399, 0.5677287", \
              "0.4330877, 0.4659501, 0.4996638, 0.5346972, 0.5714808, 0.6107775, 0.6544163, 0.7077999, 0.7882145", \
              "0.4805126, 0.5606222, 0.6434284, 0.7296421, 0.8202679, 0.9171389, 1.024634, 1.155438, 1.351126", \
              "0.5993805, 0.8009946, 1.009803, 1.227359, 1.456099, 1.700601, 1.971777, 2.300994, 2.792088", \
              "0.4753193, 0.4805381, 0.4848858, 0.488853, 0.4926905, 0.4965652, 0.5007291, 0.5060373, 0.5149267", \
              "0.4781225, 0.4844083, 0.4897444, 0.4947466, 0.4996706, 0.5047151, 0.5102135, 0.5171857, 0.5285006", \
              "0.4836565, 0.4924488, 0.5003574, 0.5080584, 0.5158806, 0.5241047, 0.5332051, 0.5446497, 0.5626443", \
              "0.4939854, 0.5092396, 0.5240294, 0.5391594, 0.5549757, 0.5718515, 0.5906139, 0.6138106, 0.649297", \
              "0.51463, 0.5474989, 0.5812159, 0.6162509, 0.6530367, 0.6923346, 0.7359763, 0.7893587, 0.8697707", \
              "0.5620861, 0.6421985, 0.7250055, 0.8112207, 0.9018466, 0.9987186, 1.106216, 1.237022, 1.432708", \
              "0.6809836, 0.8825973, 1.091407, 1.308964, 1.537705, 1.782203, 2.053387, 2.382603, 2.873688");
          }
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
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.2681375, 0.2722915, 0.2758354, 0.2790184, 0.2819657, 0.2847659, 0.2874985, 0.2903338, 0.2941485", \
              "0.2705598, 0.2755582, 0.2797852, 0.2835657, 0.2870739, 0.2904219, 0.2937083, 0.2971607, 0.3018279", \
              "0.2751953, 0.281962, 0.2876471, 0.2927793, 0.2976027, 0.3022636, 0.3069018, 0.3118802, 0.3187077", \
              "0.2830494, 0.2934622, 0.3023989, 0.3106797, 0.3186544, 0.3265403, 0.3345781, 0.3434483, 0.3559349", \
              "0.2964012, 0.3147865, 0.3314125, 0.3475387, 0.3636708, 0.3801242, 0.3973171, 0.4166832, 0.4443958", \
              "0.3211912, 0.3589653, 0.3958918, 0.4333618, 0.4717812, 0.5114852, 0.5532294, 0.600332, 0.6677634", \
              "0.3630614, 0.4532957, 0.5450904, 0.6390892, 0.7356714, 0.8355301, 0.9404837, 1.058761, 1.228061", \
              "0.2711819, 0.2753351, 0.2788792, 0.282062, 0.2850097, 0.28781, 0.2905427, 0.2933782, 0.2971931", \
              "0.2736043, 0.2786026, 0.28283, 0.2866107, 0.290119, 0.2934672, 0.2967536, 0.3002055, 0.3048736", \
              "0.2782439, 0.2850104, 0.2906959, 0.2958282, 0.3006515, 0.3053124, 0.3099507, 0.3149294, 0.3217581", \
              "0.286111, 0.2965239, 0.3054613, 0.3137419, 0.3217166, 0.3296025, 0.3376399, 0.3465113, 0.3589977", \
              "0.2995239, 0.3179077, 0.3345333, 0.3506598, 0.3667917, 0.3832452, 0.400438, 0.419805, 0.447513", \
              "0.3244022, 0.3621701, 0.3990967, 0.4365658, 0.4749856, 0.5146891, 0.556435, 0.6035328, 0.6709734", \
              "0.3657607, 0.4559897, 0.5477856, 0.6417835, 0.7383661, 0.838225, 0.9431783, 1.061459, 1.230758", \
              "0.2790162, 0.2831687, 0.2867123, 0.2898953, 0.2928431, 0.2956438, 0.2983765, 0.3012123, 0.3050279", \
              "0.2814375, 0.2864353, 0.2906628, 0.2944438, 0.2979524, 0.3013005, 0.304587, 0.3080397, 0.3127073", \
              "0.2860783, 0.2928457, 0.2985312, 0.3036637, 0.308487, 0.3131479, 0.3177861, 0.3227645, 0.3295939", \
              "0.2939505, 0.3043641, 0.3133012, 0.3215817, 0.3295562, 0.337442, 0.3454791, 0.3543498, 0.3668376", \
              "0.3073873, 0.3257732, 0.342398, 0.3585244, 0.3746562, 0.3911092, 0.4083021, 0.4276683, 0.4553807", \
              "0.3324533, 0.3702212, 0.4071462, 0.444616, 0.4830345, 0.522738, 0.5644839, 0.6115798, 0.6790224", \
              "0.3744839, 0.4647034, 0.5564972, 0.6504972, 0.7470799, 0.846936, 0.9518885, 1.070163, 1.239453", \
              "0.2990006, 0.3031521, 0.3066952, 0.3098785, 0.3128267, 0.3156275, 0.3183606, 0.3211971, 0.3250136", \
              "0.3014221, 0.3064178, 0.3106459, 0.314427, 0.3179356, 0.321284, 0.3245706, 0.3280233, 0.3326906", \
              "0.3060631, 0.3128301, 0.3185158, 0.3236484, 0.3284717, 0.3331325, 0.3377709, 0.3427504, 0.3495771", \
              "0.3139364, 0.32435, 0.3332877, 0.3415679, 0.3495422, 0.3574279, 0.3654653, 0.3743348, 0.3868235", \
              "0.3273879, 0.3457704, 0.3623949, 0.3785207, 0.3946524, 0.4111057, 0.4282984, 0.4476666, 0.4753748", \
              "0.3526354, 0.3903906, 0.4273135, 0.4647826, 0.5032019, 0.5429058, 0.5846494, 0.631749, 0.6991821", \
              "0.3965658, 0.4867609, 0.5785533, 0.6725545, 0.7691372, 0.8689932, 0.9739467, 1.092228, 1.261514", \
              "0.3432111, 0.3473607, 0.3509033, 0.3540878, 0.3570363, 0.3598374, 0.3625712, 0.3654094, 0.3692311", \
              "0.3456314, 0.3506268, 0.3548553, 0.3586374, 0.3621471, 0.3654955, 0.3687828, 0.372238, 0.3769099", \
              "0.3502703, 0.3570405, 0.3627264, 0.3678593, 0.3726832, 0.3773439, 0.3819828, 0.3869623, 0.3937953", \
              "0.3581458, 0.3685619, 0.3774992, 0.38578, 0.3937543, 0.4016399, 0.4096771, 0.4185515, 0.4310368", \
              "0.3716011, 0.3899866, 0.4066116, 0.4227375, 0.4388685, 0.4553216, 0.4725151, 0.49188, 0.5195959", \
              "0.3970268, 0.4347717, 0.4716919, 0.5091602, 0.5475791, 0.5872826, 0.6290286, 0.6761255, 0.7435681", \
              "0.4436266, 0.533776, 0.6255687, 0.7195666, 0.8161505, 0.9160062, 1.020962, 1.139235, 1.308546", \
              "0.408405, 0.4125607, 0.4161047, 0.4192928, 0.4222428, 0.4250472, 0.427784, 0.4306308, 0.434472", \
              "0.4108288, 0.4158303, 0.42006, 0.4238462, 0.4273574, 0.4307084, 0.433998, 0.4374616, 0.4421371", \
              "0.4154716, 0.4222433, 0.4279359, 0.4330712, 0.4378969, 0.442559, 0.4471996, 0.4521862, 0.4590284", \
              "0.423354, 0.4337756, 0.4427152, 0.4509976, 0.4589728, 0.4668595, 0.4748997, 0.4837742, 0.4962689", \
              "0.4368188, 0.4552101, 0.4718352, 0.4879609, 0.5040928, 0.5205458, 0.5377418, 0.5571096, 0.5848268", \
              "0.4623942, 0.5001286, 0.5370479, 0.5745145, 0.6129329, 0.6526378, 0.6943813, 0.7414875, 0.8089316", \
              "0.5131554, 0.6032557, 0.6950459, 0.7890449, 0.8856288, 0.9854863, 1.090436, 1.208731, 1.378023", \
              "0.484805, 0.4889639, 0.492519, 0.4957207, 0.498675, 0.5014906, 0.5042398, 0.5071372, 0.5110598", \
              "0.4872152, 0.4922364, 0.4964752, 0.5002727, 0.5037955, 0.5071573, 0.5104563, 0.5139568, 0.518717", \
              "0.4918736, 0.4986575, 0.5043659, 0.5095182, 0.5143461, 0.5190163, 0.5236683, 0.5286937, 0.5355564", \
              "0.4997599, 0.5102117, 0.5191656, 0.5274561, 0.5354347, 0.5433249, 0.5513751, 0.5602822, 0.5727592", \
              "0.5132553, 0.5316729, 0.5483063, 0.5644349, 0.5805667, 0.597022, 0.6142218, 0.6336018, 0.6613199", \
              "0.5389137, 0.5766568, 0.6135721, 0.6510391, 0.6894581, 0.7291621, 0.7709139, 0.8180257, 0.8854559", \
              "0.5935686, 0.6836076, 0.7753971, 0.869398, 0.9659807, 1.065837, 1.170792, 1.289095, 1.458383");
          }
        }
      }
    }
  }
}

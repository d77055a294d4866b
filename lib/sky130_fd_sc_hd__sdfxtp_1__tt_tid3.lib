/* written by `dose-trace build`: one cell of the full build's library, committed in lib/ as a sample that signoff's rebuilt check compares with each new build; do not edit */
library ("dose_trace__tt_tid3") {
  /* trap densities in cm^-2 of corner tt_tid3 (process tt)
       nfet_01v8: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       nfet_01v8_lvt: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       nfet_g5v0d10v5: dn_ot 2.796e+12, dn_it 4e+11, dn_sw 0
       pfet_01v8_hvt: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
       special_nfet_01v8: dn_ot 1e+12, dn_it 4e+11, dn_sw 0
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
  operating_conditions ("tt_tid3") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_tid3";
  dn_ot_nfet_01v8 : 1e+12;
  dn_it_nfet_01v8 : 4e+11;
  dn_sw_nfet_01v8 : 0;
  dn_ot_nfet_01v8_lvt : 1e+12;
  dn_it_nfet_01v8_lvt : 4e+11;
  dn_sw_nfet_01v8_lvt : 0;
  dn_ot_nfet_g5v0d10v5 : 2.796e+12;
  dn_it_nfet_g5v0d10v5 : 4e+11;
  dn_sw_nfet_g5v0d10v5 : 0;
  dn_ot_pfet_01v8_hvt : 1e+12;
  dn_it_pfet_01v8_hvt : 4e+11;
  dn_sw_pfet_01v8_hvt : 0;
  dn_ot_special_nfet_01v8 : 1e+12;
  dn_it_special_nfet_01v8 : 4e+11;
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
      capacitance : 0.002002358;
      rise_capacitance : 0.001988333;
      fall_capacitance : 0.002016383;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.2099762, 0.1943359, 0.04881287");
        }
        fall_constraint ("pulse_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.3716125, 0.737915, 1.508691");
        }
      }
    }
    pin ("D") {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001770731;
      rise_capacitance : 0.001771383;
      fall_capacitance : 0.001770078;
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
          values ("0.1749414, 0.2504041, 0.2141992", \
            "0.1238672, 0.1926831, 0.1527979", \
            "0.2706641, 0.3321582, 0.2790723");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.4498029, 0.5600391, 1.051618", \
            "0.3212891, 0.5486597, 1.053685", \
            "0.4254297, 0.6582172, 1.162922");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.01800781, -0.09283447, -0.07327148", \
            "-0.07046875, -0.0913916, -0.07275146", \
            "-0.24125, -0.2937744, -0.2202753");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.1455469, -0.4039014, -0.8342712", \
            "-0.1672656, -0.3988837, -0.8505396", \
            "-0.2442969, -0.4804541, -0.9477832");
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      nextstate_type : "scan_in";
      capacitance : 0.001666181;
      rise_capacitance : 0.001666594;
      fall_capacitance : 0.001665767;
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
          values ("0.1998627, 0.2653198, 0.2263867", \
            "0.1465625, 0.2026318, 0.1685901", \
            "0.2939063, 0.3485687, 0.3033649");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.5645325, 0.6694263, 1.133793", \
            "0.4342419, 0.6715768, 1.140408", \
            "0.5512891, 0.7843994, 1.25761");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.03628906, -0.1039063, -0.08561523", \
            "-0.08980469, -0.1126562, -0.09629883", \
            "-0.2644141, -0.3118726, -0.2519757");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.1881445, -0.4470508, -0.8731165", \
            "-0.2198438, -0.449939, -0.8847803", \
            "-0.3194922, -0.5496222, -0.9889502");
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      nextstate_type : "scan_enable";
      capacitance : 0.004171406;
      rise_capacitance : 0.004167322;
      fall_capacitance : 0.004175489;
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
          values ("0.5507666, 0.4370444, 0.3063672", \
            "0.4155469, 0.4264148, 0.3050684", \
            "0.5296289, 0.5444275, 0.4127618");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.4664258, 0.5706738, 1.024564", \
            "0.3350452, 0.5595874, 1.024273", \
            "0.4389453, 0.6684143, 1.132393");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.02332031, -0.1063477, -0.09369141", \
            "-0.0784375, -0.1079736, -0.09515625", \
            "-0.2530469, -0.3111328, -0.2302954");
        }
        fall_constraint ("vio_3x3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.1329297, -0.4155634, -0.8321838", \
            "-0.1747266, -0.4011877, -0.8284106", \
            "-0.2476562, -0.4774121, -0.9112427");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.0840414;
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
          values ("0.3687452, 0.3799405, 0.4068562, 0.4732529, 0.6400186, 1.062472, 2.141337", \
            "0.3698906, 0.3810857, 0.4080023, 0.4744061, 0.6412087, 1.063662, 2.142142", \
            "0.373809, 0.3850015, 0.4119174, 0.4783203, 0.6451372, 1.067693, 2.14624", \
            "0.3869056, 0.3980961, 0.4250104, 0.4914107, 0.6582301, 1.080832, 2.159788", \
            "0.4148229, 0.4260138, 0.4529268, 0.5193261, 0.6861508, 1.1088, 2.187971", \
            "0.4347709, 0.4459667, 0.4728789, 0.5392729, 0.7060955, 1.128751, 2.207935", \
            "0.3794092, 0.3906077, 0.4175186, 0.483901, 0.6507164, 1.07339, 2.152608");
        }
        cell_fall ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.3685589, 0.37524, 0.3883781, 0.4124801, 0.4589294, 0.5619043, 0.811644", \
            "0.3700401, 0.3767202, 0.3898566, 0.4139615, 0.4604458, 0.5634475, 0.8129182", \
            "0.3750721, 0.381749, 0.3948803, 0.4189781, 0.4654739, 0.5686019, 0.8182833", \
            "0.3900863, 0.3967591, 0.4098817, 0.4339664, 0.4804626, 0.5837487, 0.8345862", \
            "0.4194109, 0.4260827, 0.4391973, 0.4632688, 0.5097584, 0.6132172, 0.8654217", \
            "0.4383279, 0.4450034, 0.4581176, 0.4821878, 0.528673, 0.632298, 0.8866696", \
            "0.3759652, 0.3826457, 0.3957695, 0.4198519, 0.466354, 0.5701076, 0.8275599");
        }
        rise_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.03884831, 0.05163104, 0.08535076, 0.1742647, 0.4042019, 0.9946638, 2.509364", \
            "0.03884501, 0.05162834, 0.08534914, 0.1742634, 0.4042016, 0.9946628, 2.509367", \
            "0.03883767, 0.05162218, 0.08534483, 0.1742608, 0.4041995, 0.9946619, 2.509367", \
            "0.0388301, 0.05161645, 0.08534134, 0.1742584, 0.4041983, 0.9946629, 2.509364", \
            "0.03883448, 0.05161831, 0.08534272, 0.1742591, 0.404198, 0.9946626, 2.509364", \
            "0.03889262, 0.05166458, 0.08537028, 0.1742726, 0.4042084, 0.9946664, 2.509367", \
            "0.03901663, 0.05175475, 0.08541958, 0.1742986, 0.4042185, 0.9946713, 2.509369");
        }
        fall_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.02518024, 0.0292421, 0.03794491, 0.05727396, 0.1052006, 0.2351107, 0.5829966", \
            "0.02516853, 0.02923053, 0.03793359, 0.05726173, 0.1051929, 0.2351047, 0.5829953", \
            "0.02514843, 0.02921042, 0.0379121, 0.0572428, 0.1051762, 0.2350961, 0.5829974", \
            "0.02511912, 0.02918265, 0.03788234, 0.05721333, 0.1051544, 0.2350807, 0.5830002", \
            "0.02510069, 0.02916564, 0.03786116, 0.0571892, 0.1051398, 0.2350594, 0.5829918", \
            "0.02511737, 0.02918771, 0.03787872, 0.05719894, 0.105143, 0.2350454, 0.582978", \
            "0.02518677, 0.0292644, 0.03796256, 0.05726993, 0.1051826, 0.2350506, 0.5829854");
        }
      }
    }
  }
}

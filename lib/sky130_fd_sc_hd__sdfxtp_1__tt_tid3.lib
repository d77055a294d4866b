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
      capacitance : 0.00166618;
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
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.3431858, 0.3504203, 0.3567495, 0.3627663, 0.3687452, 0.3748818, 0.3814389, 0.3892686, 0.4021273", \
              "0.3470418, 0.3560352, 0.3641356, 0.3720047, 0.3799405, 0.3881811, 0.3970655, 0.4076663, 0.4244766", \
              "0.3549477, 0.3683469, 0.3810223, 0.3937337, 0.4068562, 0.420709, 0.4357909, 0.4536976, 0.4809419", \
              "0.3708104, 0.3956469, 0.4205421, 0.4462869, 0.4732529, 0.5018973, 0.5331342, 0.5699117, 0.6240403", \
              "0.4047658, 0.4603586, 0.5177023, 0.5773734, 0.6400186, 0.7066589, 0.7793682, 0.8645605, 0.9877222", \
              "0.4850503, 0.6208261, 0.7614679, 0.908185, 1.062472, 1.22675, 1.40601, 1.61549, 1.915776", \
              "0.6856344, 1.027048, 1.381655, 1.751899, 2.141337, 2.556007, 3.00841, 3.536412, 4.2906", \
              "0.3443357, 0.3515681, 0.3578964, 0.3639123, 0.3698906, 0.3760268, 0.3825836, 0.3904132, 0.4032718", \
              "0.3481908, 0.3571825, 0.3652819, 0.3731503, 0.3810857, 0.3893259, 0.3982101, 0.4088108, 0.4256207", \
              "0.3560966, 0.3694942, 0.382169, 0.39488, 0.4080023, 0.4218548, 0.4369366, 0.4548433, 0.4820867", \
              "0.3719653, 0.396801, 0.4216958, 0.4474404, 0.4744061, 0.5030502, 0.5342873, 0.5710643, 0.625193", \
              "0.4059575, 0.4615497, 0.5188929, 0.5785639, 0.6412087, 0.7078493, 0.7805585, 0.8657512, 0.9889126", \
              "0.4862419, 0.6220174, 0.7626589, 0.9093756, 1.063662, 1.22794, 1.407201, 1.61668, 1.916968", \
              "0.6864392, 1.027852, 1.382459, 1.752703, 2.142142, 2.556812, 3.009216, 3.53722, 4.291408", \
              "0.3482633, 0.3554919, 0.3618177, 0.367832, 0.373809, 0.3799443, 0.3865004, 0.3943296, 0.407187", \
              "0.3521153, 0.3611029, 0.3692001, 0.3770672, 0.3850015, 0.393241, 0.4021248, 0.4127251, 0.4295349", \
              "0.3600183, 0.3734123, 0.3860855, 0.3987957, 0.4119174, 0.4257696, 0.4408511, 0.4587571, 0.486001", \
              "0.3758831, 0.4007168, 0.4256109, 0.451355, 0.4783203, 0.5069641, 0.5382006, 0.5749776, 0.6291057", \
              "0.4098883, 0.4654794, 0.5228221, 0.5824925, 0.6451372, 0.7117774, 0.7844866, 0.869679, 0.9928407", \
              "0.4902741, 0.6260484, 0.7666896, 0.9134064, 1.067693, 1.231971, 1.411232, 1.62071, 1.920998", \
              "0.6905368, 1.03195, 1.386556, 1.7568, 2.14624, 2.560908, 3.013312, 3.541317, 4.295505", \
              "0.3613685, 0.3685937, 0.3749171, 0.3809297, 0.3869056, 0.39304, 0.3995953, 0.4074238, 0.4202816", \
              "0.365218, 0.374202, 0.3822969, 0.3901626, 0.3980961, 0.4063349, 0.4152184, 0.4258184, 0.4426276", \
              "0.3731172, 0.3865082, 0.3991798, 0.4118892, 0.4250104, 0.4388622, 0.4539434, 0.4718495, 0.4990928", \
              "0.3889771, 0.4138088, 0.4387023, 0.4644459, 0.4914107, 0.520054, 0.5512906, 0.5880672, 0.6421947", \
              "0.4229839, 0.4785739, 0.5359157, 0.5955858, 0.6582301, 0.7248701, 0.7975793, 0.8827722, 1.005932", \
              "0.5034138, 0.6391869, 0.7798279, 0.9265449, 1.080832, 1.24511, 1.42437, 1.63385, 1.934135", \
              "0.7040853, 1.045499, 1.400105, 1.770348, 2.159788, 2.574456, 3.026861, 3.554863, 4.309051", \
              "0.3892822, 0.3965084, 0.4028332, 0.4088465, 0.4148229, 0.4209575, 0.4275131, 0.4353429, 0.4482", \
              "0.3931316, 0.402118, 0.4102138, 0.41808, 0.4260138, 0.4342529, 0.4431367, 0.4537363, 0.4705461", \
              "0.4010312, 0.4144236, 0.4270958, 0.4398055, 0.4529268, 0.4667785, 0.4818601, 0.4997663, 0.5270093", \
              "0.4168917, 0.4417241, 0.4666176, 0.4923612, 0.5193261, 0.5479697, 0.5792057, 0.6159832, 0.6701112", \
              "0.4509045, 0.5064946, 0.5638365, 0.6235064, 0.6861508, 0.7527908, 0.8255001, 0.9106927, 1.033854", \
              "0.5313826, 0.6671558, 0.8077967, 0.9545135, 1.1088, 1.273078, 1.452339, 1.661818, 1.962105", \
              "0.7322686, 1.073681, 1.428288, 1.798532, 2.187971, 2.60264, 3.055043, 3.583045, 4.337238", \
              "0.4091613, 0.4164192, 0.4227618, 0.4287864, 0.4347709, 0.4409119, 0.447475, 0.4553118, 0.4681714", \
              "0.4130259, 0.4220397, 0.4301506, 0.4380264, 0.4459667, 0.4542108, 0.4630976, 0.4737043, 0.490514", \
              "0.4209392, 0.4343557, 0.4470388, 0.4597542, 0.4728789, 0.486733, 0.5018163, 0.519726, 0.5469688", \
              "0.4368163, 0.4616627, 0.4865606, 0.5123056, 0.5392729, 0.5679186, 0.5991571, 0.6359352, 0.6900654", \
              "0.4708375, 0.5264318, 0.5837774, 0.6434496, 0.7060955, 0.7727364, 0.8454464, 0.9306402, 1.053802", \
              "0.551327, 0.687105, 0.8277474, 0.9744644, 1.128751, 1.29303, 1.472291, 1.681771, 1.982055", \
              "0.7522308, 1.093645, 1.448251, 1.818495, 2.207935, 2.622604, 3.075006, 3.603012, 4.357201", \
              "0.3536647, 0.3609841, 0.3673614, 0.3734089, 0.3794092, 0.3855634, 0.39214, 0.4000007, 0.4128593", \
              "0.3575533, 0.3666256, 0.3747631, 0.3826561, 0.3906077, 0.3988605, 0.4077539, 0.4183803, 0.4351911", \
              "0.3655004, 0.3789632, 0.3916634, 0.4043875, 0.4175186, 0.4313776, 0.4464648, 0.4643828, 0.4916219", \
              "0.3814069, 0.4062767, 0.4311811, 0.456931, 0.483901, 0.5125491, 0.5437896, 0.5805753, 0.6347052", \
              "0.415443, 0.4710458, 0.5283945, 0.5880689, 0.6507164, 0.7173575, 0.7900703, 0.8752643, 0.9984269", \
              "0.4959597, 0.6317422, 0.7723859, 0.919103, 1.07339, 1.237669, 1.416929, 1.626413, 1.9267", \
              "0.6969033, 1.038319, 1.392925, 1.763168, 2.152608, 2.567276, 3.019682, 3.547688, 4.30187");
          }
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
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.3487312, 0.3548192, 0.3599082, 0.3644252, 0.3685589, 0.3724398, 0.3761803, 0.3799994, 0.3851095", \
              "0.3520375, 0.3592595, 0.3652309, 0.3704685, 0.37524, 0.3797138, 0.3840319, 0.3885016, 0.3945799", \
              "0.3583268, 0.3678446, 0.3755352, 0.3822503, 0.3883781, 0.3941482, 0.3997703, 0.4057895, 0.4141994", \
              "0.3688891, 0.382617, 0.3936662, 0.4034223, 0.4124801, 0.4211986, 0.4299709, 0.439891, 0.4542677", \
              "0.3859941, 0.4076449, 0.4257979, 0.442614, 0.4589294, 0.4752815, 0.4924641, 0.5128454, 0.5433125", \
              "0.414371, 0.4536775, 0.48982, 0.5255714, 0.5619043, 0.5995263, 0.6400005, 0.6887882, 0.7623058", \
              "0.4604547, 0.5468204, 0.6329571, 0.72102, 0.811644, 0.9059065, 1.00744, 1.129817, 1.314284", \
              "0.3502249, 0.3563078, 0.3613935, 0.365908, 0.3700401, 0.3739194, 0.3776586, 0.3814763, 0.3865851", \
              "0.3535305, 0.3607468, 0.3667151, 0.3719507, 0.3767202, 0.3811924, 0.385509, 0.3899774, 0.396055", \
              "0.3598178, 0.3693305, 0.3770181, 0.3837306, 0.3898566, 0.3956246, 0.4012453, 0.4072641, 0.4156726", \
              "0.3703839, 0.3841056, 0.3951526, 0.4049056, 0.4139615, 0.4226784, 0.4314489, 0.4413673, 0.4557446", \
              "0.3875229, 0.4091678, 0.4273179, 0.4441313, 0.4604458, 0.4767974, 0.4939807, 0.5143607, 0.5448238", \
              "0.4159226, 0.4552237, 0.4913642, 0.5271148, 0.5634475, 0.6010674, 0.6415434, 0.6903284, 0.7638584", \
              "0.4617382, 0.5480959, 0.6342314, 0.7222939, 0.8129182, 0.9071794, 1.008717, 1.131091, 1.315563", \
              "0.3552784, 0.3613529, 0.3664322, 0.3709428, 0.3750721, 0.3789488, 0.3826855, 0.3865014, 0.3916084", \
              "0.3585812, 0.3657877, 0.3717509, 0.3769827, 0.381749, 0.3862184, 0.3905322, 0.3949981, 0.4010725", \
              "0.3648621, 0.3743672, 0.3820496, 0.388758, 0.3948803, 0.4006453, 0.4062631, 0.4122793, 0.4206868", \
              "0.3754229, 0.3891361, 0.4001766, 0.4099261, 0.4189781, 0.4276924, 0.4364614, 0.4463789, 0.4607546", \
              "0.3925732, 0.4142078, 0.4323509, 0.449162, 0.4654739, 0.4818238, 0.4990053, 0.519384, 0.5498473", \
              "0.4210991, 0.4603877, 0.4965229, 0.5322705, 0.5686019, 0.6062234, 0.6466981, 0.6954838, 0.7690135", \
              "0.46714, 0.5534635, 0.6395983, 0.7276608, 0.8182833, 0.9125477, 1.014075, 1.136461, 1.320921", \
              "0.3703248, 0.3763867, 0.3814559, 0.3859612, 0.3900863, 0.3939595, 0.3976929, 0.4015058, 0.4066105", \
              "0.3736225, 0.3808148, 0.3867703, 0.3919972, 0.3967591, 0.4012242, 0.4055341, 0.4099974, 0.4160699", \
              "0.3798946, 0.3893874, 0.3970628, 0.4037651, 0.4098817, 0.4156418, 0.4212557, 0.4272697, 0.4356725", \
              "0.3904426, 0.4041455, 0.415177, 0.4249192, 0.4339664, 0.4426767, 0.4514425, 0.4613588, 0.4757312", \
              "0.4075921, 0.4292115, 0.4473482, 0.4641538, 0.4804626, 0.4968096, 0.5139911, 0.5343659, 0.5648304", \
              "0.43629, 0.4755483, 0.5116746, 0.5474186, 0.5837487, 0.621368, 0.6618408, 0.710629, 0.7841531", \
              "0.4834909, 0.569772, 0.655902, 0.7439637, 0.8345862, 0.9288479, 1.030387, 1.152772, 1.33725", \
              "0.399675, 0.4057259, 0.4107865, 0.4152876, 0.4194109, 0.4232822, 0.427014, 0.4308266, 0.4359287", \
              "0.4029696, 0.4101493, 0.4160995, 0.4213236, 0.4260827, 0.4305454, 0.4348525, 0.4393149, 0.445387", \
              "0.4092298, 0.4187165, 0.4263869, 0.4330851, 0.4391973, 0.4449538, 0.4505643, 0.4565777, 0.4649784", \
              "0.4197695, 0.4334638, 0.444489, 0.4542261, 0.4632688, 0.4719757, 0.4807398, 0.490653, 0.5050253", \
              "0.4369104, 0.4585225, 0.476652, 0.4934533, 0.5097584, 0.5261037, 0.5432818, 0.5636623, 0.5941226", \
              "0.4658241, 0.5050385, 0.5411512, 0.5768901, 0.6132172, 0.6508358, 0.6913117, 0.7400979, 0.813624", \
              "0.5144335, 0.6006184, 0.6867378, 0.7747997, 0.8654217, 0.9596846, 1.061225, 1.18361, 1.368086", \
              "0.4185872, 0.4246391, 0.4296992, 0.4342008, 0.4383279, 0.442201, 0.4459358, 0.4497565, 0.4548692", \
              "0.4218824, 0.4290601, 0.4350139, 0.4402416, 0.4450034, 0.4494678, 0.4537769, 0.4582478, 0.4643279", \
              "0.4281379, 0.4376279, 0.4453042, 0.452004, 0.4581176, 0.4638746, 0.4694869, 0.4755066, 0.4839072", \
              "0.4386783, 0.4523807, 0.4634067, 0.4731447, 0.4821878, 0.4908942, 0.4996608, 0.5095796, 0.5239475", \
              "0.455821, 0.4774389, 0.4955658, 0.5123683, 0.528673, 0.5450177, 0.5622014, 0.5825819, 0.6130419", \
              "0.4849588, 0.5241376, 0.5602386, 0.5959735, 0.632298, 0.6699182, 0.7103911, 0.759183, 0.8327092", \
              "0.5358292, 0.6218795, 0.7079883, 0.7960471, 0.8866696, 0.9809339, 1.082461, 1.204857, 1.389339", \
              "0.3561852, 0.362264, 0.3673232, 0.3718343, 0.3759652, 0.3798483, 0.383595, 0.3874507, 0.3926399", \
              "0.3594922, 0.3666866, 0.3726414, 0.3778821, 0.3826457, 0.3871209, 0.3914407, 0.395951, 0.4020525", \
              "0.3657456, 0.3752557, 0.3829472, 0.3896488, 0.3957695, 0.4015342, 0.4071606, 0.4132182, 0.421649", \
              "0.3763055, 0.3900235, 0.4010627, 0.4108023, 0.4198519, 0.4285659, 0.4373412, 0.4472934, 0.4616571", \
              "0.3934544, 0.4150953, 0.4332383, 0.4500449, 0.466354, 0.4827038, 0.4998913, 0.5202779, 0.5507336", \
              "0.4227581, 0.4619484, 0.4980509, 0.5337836, 0.5701076, 0.6077293, 0.6482037, 0.696999, 0.7705291", \
              "0.4769098, 0.5627861, 0.6488792, 0.7369363, 0.8275599, 0.921824, 1.023371, 1.145771, 1.330226");
          }
        }
      }
    }
  }
}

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
  lu_table_template ("vio_7x6_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
    index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
  }
  lu_table_template ("pulse_7_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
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
      capacitance : 0.002036922;
      rise_capacitance : 0.002036956;
      fall_capacitance : 0.002036889;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        violation_delay_degrade_pct : 10;
        rise_constraint ("pulse_7_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          values ("0.1611328, 0.1748047, 0.2373047, 0.2998047, 0.3349609, 0.4003906, 0.4462891");
        }
        fall_constraint ("pulse_7_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          values ("0.2626953, 0.2773438, 0.3623047, 0.4814453, 0.5585938, 0.7353516, 0.9208984");
        }
      }
    }
    pin ("D") {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.001797689;
      rise_capacitance : 0.0017978;
      fall_capacitance : 0.001797578;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.1355469, 0.1667969, 0.2146484, 0.2898437, 0.3445313, 0.3894531", \
            "0.09941406, 0.1306641, 0.1785156, 0.2537109, 0.3074219, 0.3523438", \
            "0.07109375, 0.1033203, 0.1492187, 0.2205078, 0.2712891, 0.3142578", \
            "0.05742187, 0.08867187, 0.1345703, 0.2019531, 0.2507813, 0.2908203", \
            "0.0515625, 0.08378906, 0.1287109, 0.1951172, 0.2419922, 0.2810547", \
            "0.04765625, 0.07890625, 0.1228516, 0.1882812, 0.2332031, 0.2712891", \
            "0.05253906, 0.0828125, 0.1277344, 0.1912109, 0.2361328, 0.2722656");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.2087891, 0.2419922, 0.3035156, 0.4490234, 0.5896484, 0.7341797", \
            "0.1746094, 0.2078125, 0.2703125, 0.4158203, 0.5554688, 0.7", \
            "0.1375, 0.1707031, 0.2332031, 0.3787109, 0.5183594, 0.6628906", \
            "0.1052734, 0.1384766, 0.2009766, 0.3455078, 0.4841797, 0.6296875", \
            "0.08769531, 0.1208984, 0.1833984, 0.3279297, 0.4666016, 0.6121094", \
            "0.05546875, 0.08867187, 0.1511719, 0.2947266, 0.4324219, 0.5779297", \
            "0.03105469, 0.06523437, 0.1287109, 0.2712891, 0.4080078, 0.5525391");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.07695312, -0.1082031, -0.1541016, -0.2175781, -0.2576172, -0.2859375", \
            "-0.05546875, -0.08671875, -0.1316406, -0.1951172, -0.2361328, -0.2654297", \
            "-0.03886719, -0.07011719, -0.1150391, -0.1765625, -0.2175781, -0.2488281", \
            "-0.028125, -0.059375, -0.1033203, -0.1638672, -0.2058594, -0.2371094", \
            "-0.02324219, -0.05449219, -0.09941406, -0.1589844, -0.2009766, -0.2322266", \
            "-0.02128906, -0.05253906, -0.09550781, -0.1560547, -0.1970703, -0.2283203", \
            "-0.028125, -0.059375, -0.1023437, -0.1628906, -0.2029297, -0.2341797");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.090625, -0.1238281, -0.1873047, -0.3083984, -0.4080078, -0.5076172", \
            "-0.06621094, -0.0984375, -0.1609375, -0.2898437, -0.3972656, -0.5017578", \
            "-0.03789062, -0.07109375, -0.1335938, -0.2664062, -0.3835937, -0.5007812", \
            "-0.01152344, -0.04472656, -0.1072266, -0.2410156, -0.3630859, -0.4871094", \
            "0.003125, -0.03105469, -0.09257812, -0.2283203, -0.3513672, -0.4783203", \
            "0.03144531, -0.002734375, -0.06621094, -0.2019531, -0.3259766, -0.4558594", \
            "0.05195313, 0.01679688, -0.04667969, -0.1833984, -0.3083984, -0.4382813");
        }
      }
    }
    pin ("SCD") {
      direction : "input";
      nextstate_type : "scan_in";
      capacitance : 0.0016841;
      rise_capacitance : 0.001685878;
      fall_capacitance : 0.001682322;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.1638672, 0.1912109, 0.2322266, 0.3074219, 0.3660156, 0.4177734", \
            "0.1277344, 0.1550781, 0.1960938, 0.2712891, 0.3298828, 0.3816406", \
            "0.09941406, 0.1267578, 0.1677734, 0.2400391, 0.2957031, 0.3464844", \
            "0.08476562, 0.1121094, 0.153125, 0.2244141, 0.2791016, 0.3259766", \
            "0.07890625, 0.10625, 0.1482422, 0.2185547, 0.2722656, 0.3191406", \
            "0.07402344, 0.1013672, 0.1433594, 0.2136719, 0.2664062, 0.3123047", \
            "0.07890625, 0.10625, 0.1472656, 0.2185547, 0.2712891, 0.3162109");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.2742188, 0.3103516, 0.3660156, 0.4919922, 0.6238281, 0.7644531", \
            "0.2410156, 0.2771484, 0.3318359, 0.4587891, 0.5896484, 0.73125", \
            "0.2048828, 0.2400391, 0.2947266, 0.4216797, 0.5535156, 0.6941406", \
            "0.1716797, 0.2078125, 0.2625, 0.3894531, 0.5212891, 0.6628906", \
            "0.1541016, 0.1902344, 0.2449219, 0.371875, 0.5037109, 0.6453125", \
            "0.121875, 0.1580078, 0.2136719, 0.3396484, 0.4705078, 0.6130859", \
            "0.09941406, 0.1365234, 0.1912109, 0.3171875, 0.4480469, 0.5896484");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.0984375, -0.1248047, -0.1648437, -0.2283203, -0.2751953, -0.3123047", \
            "-0.07792969, -0.1042969, -0.1443359, -0.2087891, -0.2556641, -0.2927734", \
            "-0.06132812, -0.08867187, -0.1287109, -0.1931641, -0.2410156, -0.2810547", \
            "-0.0515625, -0.07890625, -0.1189453, -0.1833984, -0.2322266, -0.2722656", \
            "-0.04765625, -0.075, -0.1150391, -0.1804687, -0.2283203, -0.2683594", \
            "-0.04472656, -0.07207031, -0.1121094, -0.1785156, -0.2273437, -0.2673828", \
            "-0.05253906, -0.07890625, -0.1189453, -0.1863281, -0.2351562, -0.2761719");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.1248047, -0.1599609, -0.2136719, -0.3259766, -0.4255859, -0.5300781", \
            "-0.1023437, -0.1375, -0.1931641, -0.3074219, -0.4128906, -0.5212891", \
            "-0.08085937, -0.1150391, -0.1707031, -0.2888672, -0.4001953, -0.5173828", \
            "-0.06035156, -0.09453125, -0.1492187, -0.2693359, -0.3845703, -0.5066406", \
            "-0.04863281, -0.08378906, -0.1375, -0.2585938, -0.3748047, -0.4998047", \
            "-0.02519531, -0.06132812, -0.1160156, -0.2371094, -0.3552734, -0.4822266", \
            "-0.00859375, -0.04472656, -0.1003906, -0.2214844, -0.340625, -0.4705078");
        }
      }
    }
    pin ("SCE") {
      direction : "input";
      nextstate_type : "scan_enable";
      capacitance : 0.0042212;
      rise_capacitance : 0.004217522;
      fall_capacitance : 0.004224878;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.2771484, 0.3074219, 0.3357422, 0.3660156, 0.3816406, 0.4216797", \
            "0.2439453, 0.2732422, 0.3025391, 0.3328125, 0.3474609, 0.3845703", \
            "0.2078125, 0.2371094, 0.2654297, 0.2957031, 0.3113281, 0.3474609", \
            "0.1746094, 0.2048828, 0.2332031, 0.2634766, 0.2791016, 0.3240234", \
            "0.1570312, 0.1873047, 0.215625, 0.246875, 0.2703125, 0.3152344", \
            "0.1248047, 0.1550781, 0.1833984, 0.2146484, 0.2634766, 0.3064453", \
            "0.1023437, 0.1326172, 0.1619141, 0.2166016, 0.2664062, 0.3083984");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("0.2195312, 0.2537109, 0.3171875, 0.4324219, 0.5535156, 0.6833984", \
            "0.1853516, 0.2205078, 0.2810547, 0.3982422, 0.5193359, 0.6492187", \
            "0.1482422, 0.1882812, 0.2527344, 0.3621094, 0.4822266, 0.6121094", \
            "0.1335938, 0.1736328, 0.2380859, 0.3474609, 0.45, 0.5798828", \
            "0.1277344, 0.1677734, 0.2322266, 0.3416016, 0.4363281, 0.5623047", \
            "0.1228516, 0.1628906, 0.2273437, 0.3367187, 0.4304687, 0.5300781", \
            "0.1277344, 0.1677734, 0.23125, 0.340625, 0.4353516, 0.5339844");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.08574219, -0.1169922, -0.1648437, -0.2341797, -0.2546875, -0.2605469", \
            "-0.06523437, -0.09648437, -0.1433594, -0.2107422, -0.2322266, -0.2380859", \
            "-0.04960937, -0.08085937, -0.1267578, -0.1902344, -0.2058594, -0.2117187", \
            "-0.03984375, -0.07011719, -0.1169922, -0.1658203, -0.1814453, -0.1873047", \
            "-0.0359375, -0.06621094, -0.1130859, -0.153125, -0.16875, -0.1746094", \
            "-0.03105469, -0.06328125, -0.09453125, -0.1277344, -0.1433594, -0.1492187", \
            "-0.0125, -0.04375, -0.07597656, -0.1091797, -0.1248047, -0.1306641");
        }
        fall_constraint ("vio_7x6_1") {
          index_1 ("0.01, 0.1, 0.25, 0.45, 0.6, 1, 1.5");
          index_2 ("0.01, 0.1, 0.25, 0.6, 1, 1.5");
          values ("-0.09941406, -0.1326172, -0.1882812, -0.2947266, -0.3884766, -0.4851562", \
            "-0.07304687, -0.1072266, -0.1619141, -0.2722656, -0.3728516, -0.4744141", \
            "-0.04472656, -0.07792969, -0.1326172, -0.246875, -0.3523438, -0.4626953", \
            "-0.01835937, -0.05253906, -0.10625, -0.2214844, -0.3298828, -0.4451172", \
            "-0.003710937, -0.03789062, -0.09160156, -0.2068359, -0.3171875, -0.434375", \
            "0.02558594, -0.009570312, -0.06425781, -0.1804687, -0.2908203, -0.4099609", \
            "0.04609375, 0.0109375, -0.04472656, -0.1619141, -0.2722656, -0.3923828");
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
          values ("0.2696227, 0.2765848, 0.2927811, 0.3318738, 0.4298417, 0.6783265, 1.314088", \
            "0.272502, 0.2794651, 0.2956649, 0.3347708, 0.432798, 0.6813438, 1.31645", \
            "0.2799753, 0.2869379, 0.3031399, 0.3422506, 0.4403031, 0.6889922, 1.324268", \
            "0.2993673, 0.3063296, 0.3225331, 0.3616455, 0.459708, 0.7084561, 1.344201", \
            "0.3435473, 0.350511, 0.3667142, 0.4058271, 0.5038941, 0.7526692, 1.388451", \
            "0.4111326, 0.4181016, 0.4343062, 0.4734164, 0.5714813, 0.8202683, 1.4561", \
            "0.4926909, 0.499671, 0.515881, 0.5549761, 0.6530371, 0.901847, 1.537707");
        }
        cell_fall ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.2839987, 0.2891125, 0.2996455, 0.3206971, 0.3657102, 0.4742764, 0.7496827", \
            "0.2868647, 0.2919796, 0.302516, 0.323581, 0.3686525, 0.4772772, 0.7520299", \
            "0.2942785, 0.2993929, 0.3099319, 0.3310015, 0.3760987, 0.4848633, 0.7598381", \
            "0.3134775, 0.3185916, 0.3291322, 0.3502046, 0.3953136, 0.5041596, 0.7799749", \
            "0.3568543, 0.3619698, 0.372511, 0.3935852, 0.4387006, 0.5475649, 0.8238218", \
            "0.4220664, 0.4271842, 0.4377273, 0.4588064, 0.5039276, 0.6128021, 0.8897728", \
            "0.4986599, 0.5037829, 0.5143358, 0.5354261, 0.5805588, 0.6894512, 0.9670377");
        }
        rise_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.02524574, 0.03258517, 0.05208974, 0.1045347, 0.241844, 0.5948154, 1.499997", \
            "0.02524557, 0.03258524, 0.05208987, 0.1045345, 0.2418434, 0.5948153, 1.499995", \
            "0.02524606, 0.03258504, 0.05209023, 0.1045343, 0.241844, 0.5948153, 1.499998", \
            "0.02524913, 0.03258765, 0.05209166, 0.1045355, 0.2418439, 0.5948152, 1.499999", \
            "0.0252583, 0.03259414, 0.05209466, 0.1045357, 0.2418451, 0.5948166, 1.5", \
            "0.02530519, 0.03263504, 0.05212079, 0.1045453, 0.2418497, 0.594816, 1.499999", \
            "0.02549918, 0.03277736, 0.05220087, 0.104571, 0.2418598, 0.5948235, 1.500005");
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.2525011, 0.257622, 0.2618968, 0.2658203, 0.2696227, 0.2734656, 0.2775968, 0.2828677, 0.291757", \
              "0.2552781, 0.2614402, 0.2667223, 0.2716879, 0.2765848, 0.2816088, 0.2870813, 0.2940254, 0.3053481", \
              "0.2607262, 0.269429, 0.2772931, 0.2849715, 0.2927811, 0.300994, 0.3100905, 0.3215187, 0.3395244", \
              "0.2709629, 0.2861593, 0.3009347, 0.3160607, 0.3318738, 0.3487433, 0.3675014, 0.390694, 0.426182", \
              "0.2914539, 0.3243131, 0.3580262, 0.3930594, 0.4298417, 0.4691374, 0.5127757, 0.5661571, 0.6465722", \
              "0.3385747, 0.4186824, 0.5014883, 0.5877022, 0.6783265, 0.7751974, 0.882693, 1.013498, 1.20918", \
              "0.4573731, 0.6589856, 0.8677939, 1.085351, 1.314088, 1.558591, 1.829769, 2.158983, 2.650081", \
              "0.2553803, 0.2605012, 0.2647761, 0.2686997, 0.272502, 0.2763449, 0.2804763, 0.2857468, 0.294636", \
              "0.2581586, 0.2643205, 0.2696028, 0.2745683, 0.2794651, 0.2844892, 0.2899617, 0.2969058, 0.3082286", \
              "0.26361, 0.2723128, 0.2801769, 0.2878553, 0.2956649, 0.3038779, 0.312974, 0.3244026, 0.3424082", \
              "0.2738595, 0.2890565, 0.3038319, 0.3189579, 0.3347708, 0.3516405, 0.3703984, 0.393591, 0.4290797", \
              "0.2944097, 0.3272693, 0.3609822, 0.3960153, 0.432798, 0.4720931, 0.5157321, 0.5691127, 0.6495289", \
              "0.3415913, 0.4216995, 0.5045052, 0.5907184, 0.6813438, 0.7782131, 0.8857094, 1.016515, 1.212197", \
              "0.4597353, 0.6613477, 0.8701559, 1.087713, 1.31645, 1.560953, 1.83213, 2.161343, 2.652441", \
              "0.262853, 0.2679744, 0.2722492, 0.2761728, 0.2799753, 0.2838182, 0.2879494, 0.2932204, 0.30211", \
              "0.2656311, 0.2717932, 0.2770752, 0.2820409, 0.2869379, 0.291962, 0.2974348, 0.3043782, 0.3157015", \
              "0.2710845, 0.2797876, 0.2876519, 0.2953303, 0.3031399, 0.3113529, 0.3204489, 0.3318778, 0.3498833", \
              "0.2813389, 0.2965361, 0.3113115, 0.3264373, 0.3422506, 0.3591202, 0.3778781, 0.4010703, 0.4365593", \
              "0.3019149, 0.3347745, 0.3684874, 0.4035207, 0.4403031, 0.4795983, 0.5232369, 0.5766186, 0.6570349", \
              "0.3492399, 0.4293477, 0.5121534, 0.5983669, 0.6889922, 0.7858628, 0.893357, 1.024163, 1.219848", \
              "0.4675501, 0.6691624, 0.8779701, 1.095527, 1.324268, 1.568768, 1.839947, 2.169161, 2.660256", \
              "0.2822423, 0.2873644, 0.2916403, 0.2955645, 0.2993673, 0.3032107, 0.3073426, 0.3126135, 0.3215032", \
              "0.2850192, 0.2911836, 0.2964662, 0.3014324, 0.3063296, 0.3113538, 0.3168269, 0.3237713, 0.3350933", \
              "0.2904759, 0.2991797, 0.3070447, 0.3147233, 0.3225331, 0.3307463, 0.3398428, 0.3512714, 0.3692761", \
              "0.3007329, 0.3159309, 0.3307065, 0.3458325, 0.3616455, 0.3785154, 0.3972732, 0.4204664, 0.4559548", \
              "0.3213196, 0.3541792, 0.3878918, 0.4229253, 0.459708, 0.4990035, 0.5426422, 0.5960231, 0.6764381", \
              "0.3687037, 0.4488119, 0.5316173, 0.6178312, 0.7084561, 0.8053268, 0.9128223, 1.043627, 1.239313", \
              "0.4874842, 0.6890967, 0.8979048, 1.115461, 1.344201, 1.588703, 1.859877, 2.189096, 2.680183", \
              "0.3264136, 0.3315392, 0.3358178, 0.3397434, 0.3435473, 0.3473917, 0.3515246, 0.3567975, 0.3656862", \
              "0.3291934, 0.3353604, 0.3406456, 0.3456128, 0.350511, 0.3555361, 0.3610095, 0.3679546, 0.3792771", \
              "0.3346504, 0.3433585, 0.3512248, 0.3589041, 0.3667142, 0.374928, 0.3840252, 0.3954532, 0.4134582", \
              "0.3449115, 0.3601116, 0.3748877, 0.3900138, 0.4058271, 0.4226967, 0.441455, 0.4646473, 0.5001357", \
              "0.365505, 0.3983651, 0.432078, 0.4671111, 0.5038941, 0.543189, 0.5868288, 0.6402102, 0.7206264", \
              "0.4129167, 0.4930251, 0.5758313, 0.6620443, 0.7526692, 0.8495406, 0.9570353, 1.087842, 1.283526", \
              "0.5317353, 0.7333475, 0.9421547, 1.159713, 1.388451, 1.632953, 1.904132, 2.233347, 2.724434", \
              "0.3939425, 0.3990919, 0.4033851, 0.4073211, 0.4111326, 0.4149827, 0.4191223, 0.4243971, 0.4332899", \
              "0.3967339, 0.4029239, 0.4082215, 0.4131976, 0.4181016, 0.4231307, 0.428609, 0.435559, 0.4468797", \
              "0.4022047, 0.4109318, 0.4188084, 0.4264929, 0.4343062, 0.4425221, 0.4516218, 0.4630526, 0.481056", \
              "0.4124808, 0.427695, 0.4424746, 0.4576021, 0.4734164, 0.4902862, 0.5090469, 0.5322403, 0.5677291", \
              "0.4330881, 0.4659506, 0.4996643, 0.5346976, 0.5714813, 0.610778, 0.6544167, 0.7078003, 0.7882149", \
              "0.4805131, 0.5606227, 0.6434288, 0.7296426, 0.8202683, 0.9171394, 1.024634, 1.155439, 1.351127", \
              "0.5993809, 0.8009949, 1.009803, 1.22736, 1.4561, 1.700601, 1.971777, 2.300994, 2.792088", \
              "0.4753198, 0.4805385, 0.4848862, 0.4888534, 0.4926909, 0.4965656, 0.5007295, 0.5060377, 0.5149271", \
              "0.4781229, 0.4844087, 0.4897448, 0.494747, 0.499671, 0.5047155, 0.5102139, 0.5171861, 0.528501", \
              "0.4836569, 0.4924492, 0.5003578, 0.5080588, 0.515881, 0.5241051, 0.5332055, 0.5446501, 0.5626447", \
              "0.4939858, 0.50924, 0.5240298, 0.5391598, 0.5549761, 0.571852, 0.5906143, 0.613811, 0.6492974", \
              "0.5146304, 0.5474993, 0.5812163, 0.6162513, 0.6530371, 0.692335, 0.7359767, 0.7893591, 0.8697711", \
              "0.5620865, 0.6421989, 0.7250059, 0.8112211, 0.901847, 0.998719, 1.106216, 1.237022, 1.432708", \
              "0.6809864, 0.8825998, 1.091409, 1.308966, 1.537707, 1.782205, 2.053389, 2.382605, 2.87369");
          }
        }
        fall_transition ("del_7x7_1") {
          index_1 ("0.005, 0.0129367, 0.03347165, 0.08660254, 0.2240702, 0.5797459, 1.5");
          index_2 ("0.0005, 0.001281235, 0.003283128, 0.00841292, 0.02155786, 0.05524138, 0.1415544");
          values ("0.01805759, 0.0216206, 0.02992956, 0.0499874, 0.1018943, 0.2413501, 0.6054516", \
            "0.01805815, 0.0216206, 0.02992915, 0.0499885, 0.1018911, 0.2413552, 0.6054494", \
            "0.01805921, 0.02162158, 0.02993033, 0.04998868, 0.1018937, 0.2413558, 0.6054681", \
            "0.01806094, 0.02162351, 0.02993232, 0.04999105, 0.1018934, 0.2413522, 0.6054693", \
            "0.01806515, 0.02162957, 0.02993716, 0.04999602, 0.1018969, 0.2413504, 0.6054612", \
            "0.01807796, 0.02164933, 0.02995643, 0.05000507, 0.1019019, 0.2413573, 0.6054635", \
            "0.01818061, 0.02172906, 0.03004303, 0.05007385, 0.1019303, 0.241369, 0.6054843");
          ecsm_waveform_set ("ecsm_thresholds") {
            values ("0.2701657, 0.2743166, 0.2778604, 0.2810471, 0.2839987, 0.2868024, 0.2895376, 0.2923742, 0.2961911", \
              "0.2725872, 0.2775832, 0.2818156, 0.2856008, 0.2891125, 0.2924628, 0.2957506, 0.2992038, 0.3038715", \
              "0.2772205, 0.2839951, 0.2896859, 0.2948208, 0.2996455, 0.3043072, 0.3089459, 0.3139247, 0.3207526", \
              "0.2850825, 0.2955022, 0.3044408, 0.3127223, 0.3206971, 0.3285827, 0.3366203, 0.3454896, 0.3579773", \
              "0.2984423, 0.3168277, 0.3334528, 0.3495789, 0.3657102, 0.3821635, 0.3993561, 0.4187221, 0.4464351", \
              "0.3237467, 0.3614721, 0.3983904, 0.4358579, 0.4742764, 0.5139791, 0.5557251, 0.6028222, 0.6702635", \
              "0.3772493, 0.4673098, 0.5590993, 0.6531002, 0.7496827, 0.8495379, 0.9544909, 1.072761, 1.24205", \
              "0.2730313, 0.2771826, 0.2807262, 0.283913, 0.2868647, 0.2896684, 0.2924036, 0.2952407, 0.2990564", \
              "0.2754541, 0.2804505, 0.2846825, 0.288468, 0.2919796, 0.2953299, 0.2986178, 0.3020711, 0.3067395", \
              "0.280091, 0.286866, 0.2925561, 0.2976912, 0.302516, 0.3071777, 0.3118165, 0.3167951, 0.3236243", \
              "0.2879658, 0.2983858, 0.3073247, 0.3156064, 0.323581, 0.3314668, 0.3395042, 0.3483743, 0.3608622", \
              "0.3013845, 0.3197708, 0.3363951, 0.3525213, 0.3686525, 0.385106, 0.4022987, 0.4216619, 0.4493775", \
              "0.326742, 0.3644726, 0.4013907, 0.4388583, 0.4772772, 0.5169809, 0.5587251, 0.6058278, 0.6732554", \
              "0.3795968, 0.4696572, 0.5614468, 0.6554474, 0.7520299, 0.851886, 0.9568392, 1.075107, 1.244398", \
              "0.2804448, 0.2845961, 0.2881398, 0.2913266, 0.2942785, 0.2970823, 0.2998176, 0.3026553, 0.3064721", \
              "0.282867, 0.287863, 0.2920957, 0.2958813, 0.2993929, 0.3027434, 0.3060314, 0.3094846, 0.3141536", \
              "0.2875064, 0.2942813, 0.2999716, 0.3051071, 0.3099319, 0.3145937, 0.3192326, 0.3242116, 0.331041", \
              "0.2953852, 0.3058059, 0.3147454, 0.3230266, 0.3310015, 0.3388872, 0.3469242, 0.3557946, 0.3682821", \
              "0.308828, 0.3272163, 0.3438411, 0.3599672, 0.3760987, 0.3925514, 0.4097441, 0.42911, 0.4568221", \
              "0.334331, 0.3720585, 0.4089768, 0.4464438, 0.4848633, 0.5245669, 0.5663116, 0.6134143, 0.6808445", \
              "0.3874068, 0.4774647, 0.5692558, 0.6632555, 0.7598381, 0.8596941, 0.964646, 1.082933, 1.252231", \
              "0.2996428, 0.3037947, 0.3073385, 0.3105255, 0.3134775, 0.3162815, 0.3190172, 0.3218556, 0.3256731", \
              "0.3020646, 0.3070613, 0.311294, 0.3150796, 0.3185916, 0.3219423, 0.3252305, 0.3286848, 0.3333545", \
              "0.3067054, 0.3134805, 0.3191719, 0.3243075, 0.3291322, 0.3337942, 0.3384331, 0.3434128, 0.3502426", \
              "0.3145878, 0.3250079, 0.3339479, 0.3422297, 0.3502046, 0.3580905, 0.3661283, 0.3749989, 0.3874876", \
              "0.3280421, 0.3464303, 0.3630561, 0.3791823, 0.3953136, 0.4117668, 0.4289595, 0.4483238, 0.47604", \
              "0.3536273, 0.3913558, 0.428274, 0.4657417, 0.5041596, 0.5438638, 0.585608, 0.632708, 0.700145", \
              "0.4075464, 0.4976009, 0.5893931, 0.6833918, 0.7799749, 0.8798299, 0.9847791, 1.10307, 1.272369", \
              "0.3430179, 0.3471712, 0.3507146, 0.3539018, 0.3568543, 0.359659, 0.3623952, 0.3652363, 0.3690563", \
              "0.3454422, 0.3504376, 0.3546713, 0.3584575, 0.3619698, 0.365321, 0.3686096, 0.3720672, 0.3767365", \
              "0.3500814, 0.3568574, 0.3625493, 0.3676854, 0.372511, 0.3771732, 0.3818127, 0.3867946, 0.3936262", \
              "0.3579644, 0.368387, 0.377328, 0.3856102, 0.3935852, 0.4014713, 0.4095095, 0.4183831, 0.4308713", \
              "0.3714286, 0.3898169, 0.4064429, 0.4225691, 0.4387006, 0.4551538, 0.4723467, 0.4917138, 0.5194291", \
              "0.3970288, 0.4347607, 0.4716784, 0.5091461, 0.5475649, 0.5872684, 0.6290144, 0.6761111, 0.7435537", \
              "0.4513978, 0.541449, 0.6332399, 0.7272372, 0.8238218, 0.9236778, 1.028633, 1.14691, 1.316214", \
              "0.4082206, 0.4123788, 0.4159233, 0.4191126, 0.4220664, 0.4248727, 0.427612, 0.4304568, 0.434302", \
              "0.4106452, 0.4156463, 0.4198806, 0.4236698, 0.4271842, 0.4305375, 0.4338287, 0.4372956, 0.441977", \
              "0.415286, 0.4220662, 0.4277638, 0.4329013, 0.4377273, 0.442391, 0.4470326, 0.4520226, 0.4588633", \
              "0.4231751, 0.4336034, 0.4425462, 0.4508307, 0.4588064, 0.4666934, 0.4747341, 0.4836085, 0.4961041", \
              "0.4366469, 0.4550423, 0.4716694, 0.4877954, 0.5039276, 0.520381, 0.5375766, 0.5569442, 0.5846631", \
              "0.4622661, 0.4999981, 0.536917, 0.5743835, 0.6128021, 0.6525067, 0.6942509, 0.7413554, 0.8088008", \
              "0.5173465, 0.6073983, 0.6991906, 0.7931901, 0.8897728, 0.9896291, 1.094585, 1.212862, 1.382166", \
              "0.4847855, 0.4889449, 0.4925008, 0.4957042, 0.4986599, 0.5014771, 0.5042276, 0.5071255, 0.5110491", \
              "0.4871955, 0.4922182, 0.4964588, 0.5002584, 0.5037829, 0.5071458, 0.5104458, 0.5139472, 0.5187073", \
              "0.4918554, 0.4986422, 0.5043531, 0.5095071, 0.5143358, 0.5190067, 0.5236592, 0.5286852, 0.5355475", \
              "0.4997448, 0.5102004, 0.5191558, 0.5274469, 0.5354261, 0.5433167, 0.551367, 0.5602743, 0.5727518", \
              "0.5132443, 0.5316639, 0.548298, 0.5644268, 0.5805588, 0.5970142, 0.614214, 0.6335942, 0.6613119", \
              "0.538906, 0.5766498, 0.6135652, 0.6510323, 0.6894512, 0.7291553, 0.770907, 0.8180188, 0.8854489", \
              "0.5946351, 0.6846639, 0.7764543, 0.8704548, 0.9670377, 1.066892, 1.171845, 1.290148, 1.459448");
          }
        }
      }
    }
  }
}

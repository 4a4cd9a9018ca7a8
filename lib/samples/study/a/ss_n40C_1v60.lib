/* Study sample of method a at ss_n40C_1v60 (library ulholdcontour_a_ss_n40C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_a_ss_n40C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : -40;
  operating_conditions ("ss_n40C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : -40;
  }
  default_operating_conditions : "ss_n40C_1v60";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  lu_table_template ("constraint_10x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_10x9") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
  }
  lu_table_template ("constraint_11x10") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_11x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_13x10") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
  }
  lu_table_template ("constraint_15x13") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  lu_table_template ("constraint_29x27") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27");
  }
  lu_table_template ("delay_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    /* run: make cold of 2026-12-23 at c926d8d */
    area : 20.0192;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.0019107666;
      rise_capacitance : 0.001910833;
      fall_capacitance : 0.0019107001;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0017326778;
      rise_capacitance : 0.0017332791;
      fall_capacitance : 0.0017320764;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_10x9") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.0846, 0.0673, 0.0122, -0.072621157, -0.1399, -0.26999462, -0.37713103, -0.46970231, -0.5517", \
            "0.1023, 0.085, 0.0298, -0.055221157, -0.1226, -0.25289462, -0.36003103, -0.45270231, -0.5348", \
            "0.1777, 0.1607, 0.1079, 0.019778843, -0.0488, -0.18049462, -0.28873103, -0.38200231, -0.4646", \
            "0.32097106, 0.30397106, 0.24887106, 0.159375, 0.088396157, -0.046398459, -0.1558, -0.24987128, -0.33296897", \
            "0.4382, 0.421, 0.3622, 0.27160394, 0.1998, 0.063005384, -0.047996157, -0.14286744, -0.2264", \
            "0.55886885, 0.54136885, 0.47936885, 0.38707279, 0.31486885, 0.17687424, 0.064672695, -0.031598587, -0.11603115", \
            "0.66682178, 0.64932178, 0.58482178, 0.49092573, 0.41842178, 0.27955622, 0.16675468, 0.0698, -0.015532561", \
            "0.85798574, 0.84038574, 0.77248574, 0.675575, 0.60257106, 0.4631055, 0.34945, 0.25179532, 0.16574616", \
            "1.0264906, 1.0088906, 0.93899064, 0.8391799, 0.76557596, 0.6262, 0.5121445, 0.41409378, 0.32764462", \
            "1.179, 1.1615, 1.0903, 0.98778926, 0.9136, 0.77422404, 0.66037894, 0.56232822, 0.4756");
        }
        fall_constraint ("constraint_11x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.2217, 0.1998, 0.15596636, 0.1194, 0.043815632, -0.021857732, -0.138, -0.2590395, -0.36729405, -0.55730461, -0.72768408, -0.8956", \
            "0.2413, 0.2194, 0.17546636, 0.1384, 0.063115632, -0.0023577319, -0.1177, -0.2380395, -0.34609405, -0.53600461, -0.70518408, -0.8695", \
            "0.3448, 0.3229, 0.27896636, 0.2412, 0.16511563, 0.10024227, -0.0134, -0.1315395, -0.23819405, -0.42750461, -0.59618408, -0.7544", \
            "0.59600417, 0.57430417, 0.53145, 0.49328364, 0.41452113, 0.3487, 0.23455773, 0.11702797, 0.011272696, -0.178025, -0.3482023, -0.50561822", \
            "0.8449, 0.8242, 0.78164583, 0.7423, 0.66051563, 0.59234227, 0.4755, 0.35557024, 0.24820595, 0.057295393, -0.11338408, -0.2702", \
            "1.1316567, 1.1119567, 1.0687299, 1.0271841, 0.94209973, 0.87162637, 0.7518841, 0.62991824, 0.52065395, 0.32734339, 0.15616392, -0.00045200009", \
            "1.4054099, 1.3865099, 1.3429426, 1.2999099, 1.2121881, 1.1403148, 1.0184725, 0.89500664, 0.78469453, 0.58948398, 0.417075, 0.26025908", \
            "1.6661107, 1.6477107, 1.6043225, 1.5605898, 1.470968, 1.3977947, 1.2743524, 1.1494886, 1.0383765, 0.84166597, 0.668057, 0.51054108", \
            "1.9168352, 1.8987352, 1.855825, 1.8117352, 1.7209135, 1.646775, 1.5221327, 1.3961689, 1.2842548, 1.08625, 0.91164102, 0.75335461", \
            "2.3960325, 2.3781325, 2.3360176, 2.2923325, 2.2004375, 2.124799, 1.9982567, 1.870893, 1.7577, 1.5579952, 1.3817305, 1.2219441", \
            "2.8528, 2.8349, 2.7933851, 2.7503, 2.658505, 2.5821398, 2.4542, 2.3258362, 2.2118433, 2.0110173, 1.8336525, 1.6727");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_13x10") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 4.5071714, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.0669, -0.0499, 0.004, 0.049350092, 0.088008355, 0.155, 0.28451728, 0.39082814, 0.48250863, 0.5634", \
            "-0.0846, -0.0677, -0.0136, 0.031850092, 0.070608355, 0.1378, 0.26741728, 0.37382814, 0.46560863, 0.5466", \
            "-0.1603, -0.1439, -0.0911, -0.043649908, -0.0036916449, 0.0646, 0.19571728, 0.30312814, 0.39560863, 0.4771", \
            "-0.29877426, -0.28217426, -0.22757426, -0.17992417, -0.139175, -0.068883355, 0.064833925, 0.173025, 0.26600549, 0.34799686", \
            "-0.4104, -0.3936, -0.3365, -0.28834991, -0.24740074, -0.1765, -0.04128272, 0.068408355, 0.16188884, 0.2441", \
            "-0.5241925, -0.5072925, -0.4486925, -0.39970537, -0.3585562, -0.28745546, -0.15133818, -0.040747105, 0.053933381, 0.13694454", \
            "-0.62405999, -0.60765999, -0.54905999, -0.49959983, -0.45826074, -0.38705999, -0.25051648, -0.1394254, -0.044275, 0.039436158", \
            "-0.71013879, -0.69593879, -0.64063879, -0.59125482, -0.54971573, -0.47861499, -0.34187147, -0.2305804, -0.13513, -0.051118838", \
            "-0.77432356, -0.76642356, -0.72402356, -0.6762396, -0.634875, -0.56387426, -0.42733074, -0.3157, -0.2200496, -0.13590836", \
            "-0.82441009, -0.81891009, -0.79741009, -0.75551672, -0.71485212, -0.64395138, -0.50770786, -0.39607712, -0.30032672, -0.21608547", \
            "-0.86995844, -0.86565844, -0.85565844, -0.8291375, -0.79030988, -0.71980913, -0.583825, -0.47239426, -0.37658352, -0.29224228", \
            "-0.9132258, -0.9099258, -0.9052258, -0.89530494, -0.86167731, -0.79197657, -0.65639244, -0.5451617, -0.44935096, -0.36500972", \
            "-0.9554, -0.9528, -0.952, -0.95167914, -0.92885144, -0.8609, -0.72571587, -0.61482574, -0.51911501, -0.4347");
        }
        fall_constraint ("constraint_10x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.1707, -0.1508, -0.11292103, -0.0799, -0.0050430139, 0.06072305, 0.1773, 0.29827125, 0.40626516, 0.59731709, 0.77394181, 0.9486", \
            "-0.1904, -0.1705, -0.13252103, -0.099, -0.024543014, 0.04082305, 0.1565, 0.27697125, 0.38486516, 0.57561709, 0.74974181, 0.9226", \
            "-0.2944, -0.2744, -0.23632103, -0.2015, -0.12704301, -0.06237695, 0.0512, 0.16927125, 0.27606516, 0.46661709, 0.63874181, 0.8011", \
            "-0.54664284, -0.52694284, -0.489125, -0.45340397, -0.37626348, -0.31075, -0.19677305, -0.07924242, 0.027008544, 0.21815, 0.39055854, 0.54971673", \
            "-0.7965, -0.7771, -0.73778216, -0.7007, -0.62064301, -0.55287695, -0.4364, -0.31656937, -0.20903484, -0.016982912, 0.15504181, 0.3131", \
            "-1.0814904, -1.0624904, -1.0215039, -0.9825217, -0.89986471, -0.83029865, -0.7112217, -0.58961344, -0.48047891, -0.28672699, -0.11450226, 0.043055926", \
            "-1.3506577, -1.3317577, -1.2900949, -1.2496577, -1.1651355, -1.0943694, -0.97369245, -0.85098419, -0.74092649, -0.54587456, -0.3730375, -0.21547931", \
            "-1.8546899, -1.8361899, -1.79435, -1.7523899, -1.6649676, -1.592575, -1.469698, -1.3449898, -1.2338321, -1.036625, -0.86218794, -0.70364209", \
            "-2.3264963, -2.3083963, -2.2668449, -2.2246963, -2.1357875, -2.0622949, -1.9381179, -1.8124097, -1.7003125, -1.5019054, -1.3262485, -1.1668027", \
            "-2.7752, -2.7573, -2.7164486, -2.6747, -2.5852912, -2.5110851, -2.3861, -2.2596917, -2.1471946, -1.948027, -1.7717701, -1.6115");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.07783;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.49233212, 0.50056582, 0.51684156, 0.54933168, 0.61511522, 0.74888447, 1.0221642, 1.582298", \
            "0.49911468, 0.50734281, 0.52362177, 0.55612761, 0.62189354, 0.75564764, 1.028958, 1.589074", \
            "0.51552031, 0.52375866, 0.5400319, 0.57254643, 0.63829768, 0.77210549, 1.04535, 1.6055575", \
            "0.55550204, 0.56373557, 0.58002299, 0.61251202, 0.67828285, 0.81208167, 1.0853171, 1.6455313", \
            "0.64947028, 0.65770096, 0.67399274, 0.70647567, 0.7722504, 0.90604021, 1.1792658, 1.7395006", \
            "0.82782088, 0.8360458, 0.85232204, 0.88481459, 0.95059312, 1.0843338, 1.3575755, 1.9177489", \
            "1.1500997, 1.1583311, 1.1746067, 1.207095, 1.2728419, 1.4066354, 1.679869, 2.2401234", \
            "1.73286, 1.7411032, 1.7573828, 1.7898746, 1.8555856, 1.9893392, 2.2626434, 2.8227044");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.55378814, 0.55865352, 0.56715028, 0.58138851, 0.60523059, 0.64714492, 0.72688376, 0.88808268", \
            "0.56061958, 0.5654746, 0.57396519, 0.58817595, 0.61199174, 0.65388816, 0.73362724, 0.89481949", \
            "0.57694083, 0.58178056, 0.5902432, 0.6044179, 0.62818531, 0.67004577, 0.74977335, 0.91098972", \
            "0.61582491, 0.62065226, 0.6290892, 0.64321248, 0.66692828, 0.70875012, 0.78845896, 0.94970607", \
            "0.7080501, 0.71287416, 0.72129383, 0.73541179, 0.75910473, 0.80090991, 0.88062002, 1.0418119", \
            "0.88376363, 0.88859511, 0.89703153, 0.91116804, 0.93489558, 0.97672028, 1.0564271, 1.2176147", \
            "1.2016489, 1.2064984, 1.2149376, 1.2290922, 1.2528286, 1.2946605, 1.3743657, 1.5355637", \
            "1.7755057, 1.7803462, 1.7888012, 1.8029662, 1.8266896, 1.8685449, 1.9482529, 2.1094378");
        }
        rise_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.041923315, 0.051474556, 0.071413609, 0.11313021, 0.20002981, 0.37952461, 0.74917673, 1.510362", \
            "0.04193038, 0.051463951, 0.071413686, 0.11313832, 0.2000489, 0.37954696, 0.74923877, 1.5103658", \
            "0.041903343, 0.051476782, 0.071414176, 0.11313951, 0.20001709, 0.37954466, 0.74914836, 1.510174", \
            "0.041897649, 0.051469085, 0.071396315, 0.11313361, 0.20003272, 0.37954619, 0.74927934, 1.5102471", \
            "0.041923533, 0.051461445, 0.071405357, 0.11313529, 0.20005212, 0.37949582, 0.74916569, 1.5102496", \
            "0.04193066, 0.0514847, 0.071426955, 0.1131352, 0.2000525, 0.37956288, 0.74919752, 1.5103737", \
            "0.041973432, 0.051515993, 0.071454355, 0.11315272, 0.20005701, 0.37956224, 0.7492052, 1.5101537", \
            "0.042067514, 0.051626917, 0.071524067, 0.11319328, 0.20008793, 0.37955543, 0.74916471, 1.5103074");
        }
        fall_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.026197459, 0.029373924, 0.03531364, 0.046535572, 0.068526142, 0.11387068, 0.21117989, 0.41824022", \
            "0.026200832, 0.029374039, 0.035308321, 0.046536055, 0.06852471, 0.11387101, 0.2111854, 0.41823834", \
            "0.026204693, 0.029376925, 0.035316981, 0.04653633, 0.06852714, 0.11387112, 0.21118112, 0.41823157", \
            "0.026205692, 0.029379061, 0.035321759, 0.046541388, 0.068527113, 0.11387139, 0.21117846, 0.41824697", \
            "0.026213869, 0.029385469, 0.035326288, 0.046542879, 0.068529329, 0.1138728, 0.21117748, 0.4182384", \
            "0.026219992, 0.02939449, 0.035329553, 0.046548214, 0.068528469, 0.11387602, 0.21118956, 0.41823647", \
            "0.026223917, 0.029405126, 0.035340817, 0.046553134, 0.06853654, 0.11388062, 0.21117867, 0.41823663", \
            "0.026249251, 0.029424305, 0.035360045, 0.046563303, 0.068539861, 0.11388176, 0.21118375, 0.41823164");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    /* run: make cold of 2026-12-23 (tables from fa2b5e2 and 0dd6735) */
    area : 15.0144;
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0019180026;
      rise_capacitance : 0.0019179982;
      fall_capacitance : 0.001918007;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_15x13") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.32782736, 0.43204791, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.3709, 0.3486, 0.25, 0.16380002, 0.1198183, 0.070914772, -0.01506713, -0.0937, -0.26792037, -0.43197987, -0.74105757, -1.0306465, -1.2953", \
            "0.3876, 0.3652, 0.2666, 0.18050002, 0.1353183, 0.085114772, 0.00073286961, -0.0775, -0.25142037, -0.41537987, -0.72485757, -1.0148465, -1.2853", \
            "0.42671149, 0.40441149, 0.30581149, 0.22035739, 0.17603239, 0.122825, 0.036632386, -0.039800484, -0.21288994, -0.37695378, -0.68735, -0.97930378, -1.2566573", \
            "0.4612, 0.4388, 0.3401, 0.25530002, 0.21277502, 0.15961477, 0.068522157, -0.0079, -0.17918945, -0.34317987, -0.65395757, -0.94754645, -1.2271", \
            "0.49622155, 0.47382155, 0.37512155, 0.29092156, 0.24938446, 0.19732421, 0.10265946, 0.024537298, -0.14568283, -0.30897325, -0.61995095, -0.91463983, -1.1951934", \
            "0.52760161, 0.50520161, 0.40660161, 0.32245416, 0.28161706, 0.23056891, 0.134275, 0.05435414, -0.11646599, -0.27880558, -0.58958328, -0.884875, -1.1667285", \
            "0.55646672, 0.53406672, 0.43576672, 0.35131926, 0.31099437, 0.26104622, 0.16377707, 0.08245621, -0.089610178, -0.25144978, -0.56162747, -0.85731919, -1.1402727", \
            "0.58345185, 0.56105185, 0.46295185, 0.3782044, 0.3381795, 0.28915, 0.19168085, 0.10903523, -0.06423116, -0.2262245, -0.5356, -0.83139172, -1.1152424", \
            "0.63336182, 0.61106182, 0.51276182, 0.4274, 0.38782627, 0.34029677, 0.24302084, 0.15867522, -0.016762248, -0.179625, -0.4883005, -0.78374442, -1.0685951", \
            "0.6789, 0.6565, 0.5582, 0.47225255, 0.43297882, 0.38649815, 0.29002222, 0.2046, 0.027262529, -0.13645972, -0.44573523, -0.74052695, -1.0256", \
            "0.77545178, 0.75305178, 0.65455178, 0.56750433, 0.52867556, 0.48399488, 0.38982428, 0.30330206, 0.12222996, -0.04339229, -0.35466779, -0.65025951, -0.93503257", \
            "0.86120498, 0.83880498, 0.74030498, 0.65210297, 0.6135742, 0.57024857, 0.4781, 0.39155042, 0.20807832, 0.040829156, -0.27214635, -0.568975, -0.85484805", \
            "1.0114637, 0.98906373, 0.89056373, 0.80056171, 0.76223294, 0.72075, 0.63190143, 0.54615185, 0.36077975, 0.19083059, -0.1253, -0.42382865, -0.71126477", \
            "1.1425951, 1.1201951, 1.0216951, 0.930025, 0.89149623, 0.85131329, 0.76507203, 0.68041514, 0.49474304, 0.3233, 0.0044694118, -0.29580416, -0.58424028", \
            "1.26, 1.2376, 1.1392, 1.0462299, 1.0073011, 0.96798627, 0.88384502, 0.8002, 0.6149279, 0.44268486, 0.12174815, -0.18002542, -0.4696");
        }
        fall_constraint ("constraint_29x27") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.1574869, 0.17952687, 0.20156683, 0.2236068, 0.23663437, 0.24966194, 0.26268951, 0.27571708, 0.30177222, 0.32782736, 0.3538825, 0.37993764, 0.3929652, 0.40599277, 0.43204791, 0.45810305, 0.48415819, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.2750999, 3.3983071, 3.5215142, 3.5831178, 3.6447214, 3.7679285, 3.8295321, 3.8911357, 4.0143428, 4.13755, 4.2607571, 4.3839643, 4.5071714, 4.568775, 4.6303786, 4.7535857, 4.8767929, 5");
          values ("0.0342, 0.014, -0.0891, -0.33723324, -0.5708, -0.8199576, -1.0506728, -1.2687824, -1.4746009, -1.5642501, -1.5944753, -1.6074203, -1.608424, -1.6074202, -1.6034696, -1.6014424, -1.5994461, -1.5974815, -1.5954763, -1.5944502, -1.5944534, -1.5934949, -1.5934255, -1.5934623, -1.5924905, -1.5924436, -1.5914", \
            "0.0526, 0.0335, -0.0706, -0.31893324, -0.5526, -0.8018576, -1.0325728, -1.2506824, -1.4564009, -1.5460501, -1.5764753, -1.5894203, -1.590424, -1.5894202, -1.5854696, -1.5834424, -1.5814461, -1.5794815, -1.5774763, -1.5764502, -1.5754534, -1.5754949, -1.5744255, -1.5744623, -1.5744905, -1.5734436, -1.5734", \
            "0.10296296, 0.084162964, -0.019137036, -0.268375, -0.50224176, -0.75163638, -0.98250043, -1.2006868, -1.40645, -1.4960993, -1.5264244, -1.5394662, -1.5394698, -1.538466, -1.5344154, -1.5324883, -1.5314919, -1.5284004, -1.5264952, -1.5254692, -1.5254724, -1.5244157, -1.5244463, -1.5234831, -1.5234113, -1.5234644, -1.5224208", \
            "0.11587814, 0.097178139, -0.0059218614, -0.25535982, -0.48922659, -0.73862121, -0.96958525, -1.1877716, -1.3936348, -1.4832841, -1.5134373, -1.5264791, -1.5264827, -1.5254496, -1.5214989, -1.5194718, -1.5184458, -1.5154544, -1.5134549, -1.5124288, -1.5124447, -1.511488, -1.5114186, -1.5104201, -1.5104484, -1.5104271, -1.5094834", \
            "0.1288467, 0.1101467, 0.0073466952, -0.24229127, -0.47625803, -0.72565265, -0.9566167, -1.1748031, -1.3807663, -1.4703585, -1.5004118, -1.5134254, -1.5134291, -1.5124959, -1.5084913, -1.5064641, -1.5054382, -1.5024763, -1.5004768, -1.4994736, -1.4984894, -1.4984202, -1.4984507, -1.4974523, -1.4974333, -1.497412, -1.4964428", \
            "0.14191164, 0.12321164, 0.020611644, -0.22912632, -0.46309308, -0.7125877, -0.94365175, -1.1619381, -1.3680013, -1.4581936, -1.4897235, -1.5032372, -1.5043408, -1.5043791, -1.5003745, -1.4983474, -1.496358, -1.4934961, -1.4914525, -1.4905493, -1.4895673, -1.489498, -1.4895286, -1.488565, -1.4885461, -1.4885965, -1.4876273", \
            "0.1549, 0.1362, 0.0338, -0.21603324, -0.4501, -0.69969462, -0.93087276, -1.1495591, -1.3573009, -1.4540931, -1.496623, -1.528217, -1.5377207, -1.542759, -1.5437829, -1.5417558, -1.5398663, -1.5358815, -1.5329379, -1.5319788, -1.5299968, -1.5299968, -1.5290273, -1.5289638, -1.5280099, -1.5280604, -1.5281", \
            "0.16258784, 0.14388784, 0.041587844, -0.20834539, -0.44231216, -0.69200677, -0.92328492, -1.1421713, -1.350513, -1.4492052, -1.4947352, -1.5337292, -1.5488195, -1.5593578, -1.5678817, -1.5678179, -1.5658285, -1.5619436, -1.5579, -1.5559409, -1.5539589, -1.5530589, -1.5530472, -1.5530837, -1.5520299, -1.5520803, -1.5511199", \
            "0.17029574, 0.15159574, 0.049395743, -0.20053749, -0.43460426, -0.68429887, -0.91577702, -1.1346634, -1.3436051, -1.4433973, -1.4908158, -1.5342097, -1.5529001, -1.5688923, -1.5879162, -1.5909523, -1.5909062, -1.5880213, -1.584059, -1.5809999, -1.5790216, -1.5771216, -1.5771099, -1.5761068, -1.576153, -1.5751531, -1.5751928", \
            "0.17801149, 0.15941149, 0.05721149, -0.19272175, -0.42678851, -0.67658313, -0.90816127, -1.1272477, -1.3364894, -1.4369816, -1.4855, -1.531594, -1.5529154, -1.5720076, -1.6010315, -1.6097435, -1.6139973, -1.6141125, -1.6100502, -1.6060911, -1.6032127, -1.6011128, -1.6011606, -1.6001575, -1.5992037, -1.5992038, -1.5982435", \
            "0.18575744, 0.16715744, 0.065057441, -0.1848758, -0.41904256, -0.66893718, -0.90051532, -1.1197017, -1.3292434, -1.4303645, -1.4794829, -1.5269884, -1.5497098, -1.571171, -1.6081809, -1.6218929, -1.6311709, -1.6381795, -1.6362172, -1.6321964, -1.6283181, -1.6263144, -1.6252622, -1.6242996, -1.6233063, -1.6224064, -1.6223963", \
            "0.20122195, 0.18262195, 0.080721947, -0.16921129, -0.40347805, -0.65337267, -0.88515082, -1.1045372, -1.3145789, -1.4163, -1.4661536, -1.5151591, -1.5391805, -1.5626306, -1.6074404, -1.6280525, -1.6465194, -1.673528, -1.6845455, -1.6836247, -1.6806587, -1.676655, -1.6756029, -1.6736844, -1.671691, -1.6706807, -1.6697706", \
            "0.21673822, 0.19813822, 0.096438223, -0.15349501, -0.38786178, -0.63792247, -0.86980061, -1.0893683, -1.29961, -1.4017311, -1.4519846, -1.5015303, -1.5260516, -1.5503018, -1.5978227, -1.6208347, -1.6431017, -1.6838947, -1.7142122, -1.7291116, -1.7320456, -1.7290125, -1.7270603, -1.7250418, -1.7221044, -1.719094, -1.7181157", \
            "0.23226722, 0.21366722, 0.11216722, -0.13766601, -0.37223278, -0.62229347, -0.85437162, -1.0740393, -1.284581, -1.3869021, -1.4373261, -1.4872718, -1.5119931, -1.5365863, -1.5852072, -1.6091193, -1.6325829, -1.6782759, -1.7202295, -1.7538289, -1.7734656, -1.7785325, -1.7784804, -1.7765538, -1.7735163, -1.7695472, -1.7675689", \
            "0.24783899, 0.22923899, 0.12783899, -0.12189425, -0.35646101, -0.60672171, -0.83889985, -1.0586675, -1.2694092, -1.371872, -1.4223961, -1.4725712, -1.4973926, -1.5221857, -1.571221, -1.5955331, -1.6195966, -1.666993, -1.7128467, -1.7557188, -1.7919554, -1.8160196, -1.8220675, -1.8250409, -1.8250786, -1.8221095, -1.81809", \
            "0.25562876, 0.23702876, 0.13572876, -0.11400448, -0.34867124, -0.59893193, -0.83111008, -1.0509777, -1.2618194, -1.3643822, -1.4149063, -1.4650814, -1.4900558, -1.5148489, -1.5640842, -1.5884778, -1.6126414, -1.6605378, -1.7071914, -1.7520635, -1.7931002, -1.8254644, -1.8369671, -1.8442405, -1.8492783, -1.8473091, -1.8443896", \
            "0.2633775, 0.2447775, 0.1435775, -0.10605574, -0.3408225, -0.59118319, -0.82336134, -1.043329, -1.2541707, -1.3567335, -1.4073885, -1.4576636, -1.4825379, -1.5074025, -1.5567378, -1.5812314, -1.6055557, -1.6537521, -1.7010719, -1.7470439, -1.790508, -1.8290721, -1.8446749, -1.8573357, -1.8704735, -1.8724785, -1.870559", \
            "0.27886854, 0.26036854, 0.15916854, -0.090364693, -0.32513146, -0.57559215, -0.80798565, -1.0279533, -1.2389137, -1.3416766, -1.3923315, -1.442634, -1.4676084, -1.492473, -1.5419839, -1.5665775, -1.5911018, -1.639625, -1.6876448, -1.7347507, -1.7807147, -1.8247428, -1.8456455, -1.8649063, -1.8967018, -1.9148068, -1.9188435", \
            "0.29435219, 0.27575219, 0.17475219, -0.074681043, -0.30954781, -0.5602085, -0.792602, -1.0126696, -1.2237301, -1.3264929, -1.3773226, -1.4276251, -1.4526995, -1.4775888, -1.5271997, -1.5517933, -1.5763719, -1.6250951, -1.6734474, -1.7212534, -1.7682984, -1.8142264, -1.8367292, -1.8586587, -1.8998541, -1.9347188, -1.9567555", \
            "0.30966029, 0.29106029, 0.19016029, -0.059172946, -0.29403971, -0.5448004, -0.77729391, -0.99756155, -1.208622, -1.3115111, -1.3622408, -1.4126686, -1.437743, -1.4626323, -1.5122688, -1.5369624, -1.5615409, -1.6104099, -1.6589622, -1.707004, -1.754649, -1.8014961, -1.8246988, -1.8475283, -1.8920941, -1.9343588, -1.9712359", \
            "0.33990573, 0.32140573, 0.22070573, -0.028427511, -0.26339427, -0.51438871, -0.74708221, -0.96742384, -1.1787843, -1.2816734, -1.3325031, -1.3829125, -1.4080868, -1.4329762, -1.4827126, -1.5075062, -1.5320848, -1.5811035, -1.6298557, -1.6781976, -1.7262426, -1.7737447, -1.7974475, -1.820977, -1.8675428, -1.9134075, -1.9582455", \
            "0.39889137, 0.38029137, 0.27989137, 0.031275, -0.20369176, -0.4552862, -0.68834596, -0.90888759, -1.12045, -1.2234391, -1.2743688, -1.3248782, -1.3500525, -1.3750419, -1.4248783, -1.4496719, -1.4743505, -1.5234613, -1.5723135, -1.6208554, -1.6691004, -1.7170025, -1.7409053, -1.7646348, -1.8120006, -1.8590653, -1.9058491", \
            "0.5108847, 0.4922847, 0.3921847, 0.14436834, -0.090498427, -0.34239286, -0.5762, -0.79734163, -1.009204, -1.1123932, -1.1633229, -1.2139322, -1.2391066, -1.2641959, -1.3141324, -1.338926, -1.3636045, -1.4128893, -1.4618416, -1.5103834, -1.5587285, -1.6068306, -1.6308334, -1.6546629, -1.7022287, -1.7495934, -1.7965772", \
            "0.617, 0.5984, 0.4985, 0.25118363, 0.0165, -0.23539443, -0.46960157, -0.6912432, -0.90355824, -1.0068474, -1.0578771, -1.1084864, -1.1336608, -1.1587501, -1.2086866, -1.2335802, -1.2583587, -1.3075435, -1.3564958, -1.4052376, -1.4536827, -1.5017848, -1.5257876, -1.5496171, -1.5972829, -1.6446476, -1.6917", \
            "0.85250941, 0.83370941, 0.73380941, 0.48749304, 0.25310941, 0.00099672266, -0.23331042, -0.45539685, -0.66831189, -0.77190104, -0.82313073, -0.87395473, -0.89912906, -0.92431841, -0.97445483, -0.99934844, -1.024227, -1.0736118, -1.1226641, -1.1715059, -1.220051, -1.2682375, -1.2922402, -1.3161698, -1.3638356, -1.4113003, -1.4585527", \
            "1.0729239, 1.0540239, 0.95402393, 0.70800756, 0.47382393, 0.22181125, -0.012735467, -0.2350219, -0.44809213, -0.55178128, -0.60301098, -0.65393497, -0.6792093, -0.70439865, -0.75453507, -0.77942868, -0.80430726, -0.853825, -0.90297729, -0.9519191, -1.0004641, -1.0487507, -1.0728534, -1.0968829, -1.1446487, -1.1922134, -1.2394815", \
            "1.4849513, 1.4659513, 1.3654513, 1.1194, 0.88521637, 0.63310368, 0.39845697, 0.17587053, -0.0375, -0.14138915, -0.19271885, -0.24364284, -0.26891717, -0.29420652, -0.34434294, -0.36933655, -0.39421513, -0.44373287, -0.49298516, -0.54192697, -0.590572, -0.63895854, -0.66296127, -0.6869908, -0.73485662, -0.7824213, -0.82974176", \
            "1.8709153, 1.8519153, 1.7510153, 1.504364, 1.2697803, 1.0175677, 0.782725, 0.56003856, 0.34646803, 0.24247888, 0.19114918, 0.14012519, 0.11485086, 0.089561505, 0.039325085, 0.014331475, -0.010647101, -0.060214533, -0.10946682, -0.15850863, -0.20715367, -0.25554021, -0.27964294, -0.30367246, -0.35163828, -0.39920297, -0.44662343", \
            "2.2387, 2.2196, 2.1184, 1.8710487, 1.6358, 1.3832873, 1.1483447, 0.92545823, 0.71178363, 0.60779448, 0.55646479, 0.50544079, 0.48006646, 0.45477711, 0.40444069, 0.37944708, 0.3545685, 0.30490107, 0.25554878, 0.20650697, 0.15786194, 0.1093754, 0.085272666, 0.061243139, 0.013277325, -0.034387363, -0.0818");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_15x13") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.32782736, 0.43204791, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.3677, -0.3453, -0.2467, -0.16030002, -0.11485268, -0.065414772, 0.020914887, 0.1006, 0.27645394, 0.44221927, 0.75639643, 1.0554347, 1.3438", \
            "-0.3844, -0.362, -0.2634, -0.17680002, -0.12995268, -0.079514772, 0.0051148874, 0.0842, 0.25995394, 0.42571927, 0.73989643, 1.0390347, 1.3274", \
            "-0.42371149, -0.40131149, -0.30261149, -0.21683239, -0.17070739, -0.11685, -0.030982386, 0.046102727, 0.22090963, 0.38674822, 0.701, 1.0002482, 1.2888135", \
            "-0.4581, -0.4357, -0.337, -0.25190002, -0.20767502, -0.15341477, -0.062747157, 0.014, 0.18710691, 0.35251927, 0.66689643, 0.96613471, 1.2548", \
            "-0.49304523, -0.47074523, -0.37204523, -0.28744524, -0.24445543, -0.19089518, -0.096705422, -0.018258265, 0.15343931, 0.31825167, 0.63232884, 0.93166711, 1.2204324", \
            "-0.524444, -0.502044, -0.403444, -0.31899609, -0.27670628, -0.22431084, -0.12795, -0.047896073, 0.1242015, 0.28793405, 0.60161122, 0.9008875, 1.1896528", \
            "-0.55322376, -0.53082376, -0.43262376, -0.34777585, -0.30613215, -0.25473672, -0.15724804, -0.07579411, 0.097399411, 0.26063196, 0.57350912, 0.87268541, 1.1615507", \
            "-0.58021959, -0.55781959, -0.45981959, -0.37467167, -0.33332798, -0.28295, -0.18496132, -0.10223523, 0.072058293, 0.2353949, 0.547475, 0.84645128, 1.1351786", \
            "-0.63004651, -0.60774651, -0.50954651, -0.423825, -0.38307604, -0.33409806, -0.23617891, -0.15155282, 0.024747448, 0.1888875, 0.5000676, 0.79836595, 1.0868932", \
            "-0.6755, -0.6532, -0.5549, -0.46865209, -0.42830313, -0.38043041, -0.28321126, -0.1975, -0.019099731, 0.14573012, 0.45741023, 0.75478651, 1.043", \
            "-0.7720042, -0.7497042, -0.6512042, -0.56385628, -0.52406734, -0.47829462, -0.38314129, -0.29613003, -0.11406078, 0.052669071, 0.36624917, 0.66412546, 0.95133895", \
            "-0.85778461, -0.83538461, -0.73688461, -0.64840426, -0.60911531, -0.56478259, -0.4716875, -0.38465217, -0.20018292, -0.03182109, 0.28345901, 0.582425, 0.87053849", \
            "-1.0080116, -0.98571162, -0.88731162, -0.79693128, -0.75794233, -0.715775, -0.62607991, -0.53984459, -0.35347534, -0.1824135, 0.13585, 0.43641599, 0.72583977", \
            "-1.1392203, -1.1168203, -1.0184203, -0.9264625, -0.88737355, -0.84670622, -0.75977074, -0.67457581, -0.48800656, -0.31565, 0.0052135044, 0.30739609, 0.59781988", \
            "-1.2567, -1.2343, -1.136, -1.0427422, -1.0033532, -0.96356338, -0.87882789, -0.7947, -0.60863075, -0.43557419, -0.11270541, 0.19087717, 0.4822");
        }
        fall_constraint ("constraint_11x10") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.0265, -0.0052, 0.0974, 0.34599457, 0.5792, 0.82838183, 1.060098, 1.4914423, 1.8950303, 2.2795", \
            "-0.0449, -0.0251, 0.0789, 0.32769457, 0.561, 0.81028183, 1.041998, 1.4732423, 1.8766303, 2.261", \
            "-0.095062964, -0.076062964, 0.027637036, 0.27725, 0.51065543, 0.76013727, 0.99205346, 1.42335, 1.826638, 2.2108077", \
            "-0.147, -0.1282, -0.0254, 0.22491296, 0.4585, 0.70808183, 0.94009802, 1.3716946, 1.7750825, 2.1593", \
            "-0.39142567, -0.37282567, -0.27212567, -0.02315, 0.21123704, 0.46221887, 0.69513506, 1.127725, 1.531613, 1.9161304", \
            "-0.6094, -0.5907, -0.4907, -0.24302433, -0.009, 0.24228183, 0.47599802, 0.90988796, 1.3142759, 1.6989", \
            "-0.84455749, -0.82575749, -0.72585749, -0.47918182, -0.24535749, 0.0058551945, 0.23977139, 0.67436132, 1.0797493, 1.4648734", \
            "-1.0646866, -1.0458866, -0.94578657, -0.6996109, -0.46598657, -0.21477388, 0.019209323, 0.45419926, 0.8598625, 1.2455866", \
            "-1.4760694, -1.4570694, -1.3566694, -1.11045, -0.87692567, -0.62571299, -0.39162978, 0.043675, 0.44983824, 0.83578704", \
            "-1.8613721, -1.8422721, -1.7415721, -1.4949527, -1.2610284, -1.0097157, -0.7755375, -0.34003272, 0.066440677, 0.45278948", \
            "-2.2285, -2.2094, -2.1083, -1.8610806, -1.6266, -1.3750873, -1.1408091, -0.70509933, -0.29842593, 0.0882");
        }
      }
    }
    pin ("GATE") {
      direction : input;
      clock : true;
      capacitance : 0.0018563246;
      rise_capacitance : 0.001856286;
      fall_capacitance : 0.0018563631;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.075999;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.54275836, 0.5509486, 0.56707392, 0.59914789, 0.66385721, 0.79512222, 1.0622571, 1.6077277", \
            "0.54961169, 0.55781105, 0.57393282, 0.60600663, 0.67073959, 0.80198897, 1.0690778, 1.6147901", \
            "0.56530993, 0.57349976, 0.58961677, 0.62169324, 0.68639414, 0.8176296, 1.0847501, 1.6303916", \
            "0.60238924, 0.61057208, 0.62669759, 0.65875757, 0.72346328, 0.85467033, 1.1216932, 1.6673763", \
            "0.68574695, 0.69392611, 0.71003732, 0.74209505, 0.80677226, 0.93796095, 1.2050099, 1.7505557", \
            "0.84092097, 0.84910265, 0.86520069, 0.89725381, 0.96190801, 1.093047, 1.3600774, 1.9054591", \
            "1.1224337, 1.1306136, 1.1466983, 1.1787329, 1.2433255, 1.3744835, 1.6414186, 2.186837", \
            "1.6334758, 1.6416493, 1.6577375, 1.6897407, 1.7543323, 1.8853661, 2.1521846, 2.6975916");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.48017409, 0.48492413, 0.49320193, 0.50706384, 0.53030995, 0.57123899, 0.64908021, 0.8059813", \
            "0.48683536, 0.49158326, 0.49986243, 0.5137246, 0.5369676, 0.57789866, 0.65574268, 0.81262442", \
            "0.50285938, 0.50761597, 0.51590445, 0.52976072, 0.55300489, 0.59392973, 0.67177191, 0.82870267", \
            "0.54194552, 0.54669372, 0.55497343, 0.56883829, 0.59208138, 0.63301054, 0.71084231, 0.86774706", \
            "0.62748802, 0.63223304, 0.6405099, 0.65437168, 0.67761263, 0.7185422, 0.79637293, 0.95327418", \
            "0.78321566, 0.78799199, 0.7962534, 0.81011737, 0.83335387, 0.87426646, 0.9521007, 1.1089763", \
            "1.0642218, 1.0689998, 1.0772627, 1.0911396, 1.1143729, 1.1553049, 1.2331158, 1.3899832", \
            "1.5668303, 1.5716011, 1.5798731, 1.5937573, 1.6170083, 1.6579874, 1.7358704, 1.8927912");
        }
        rise_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.041844435, 0.051254734, 0.070859431, 0.11196193, 0.19739831, 0.37329844, 0.73429013, 1.4750621", \
            "0.041840143, 0.051258257, 0.070863605, 0.11196623, 0.19741541, 0.37326722, 0.73427649, 1.4749027", \
            "0.04185845, 0.051248968, 0.070869865, 0.11195869, 0.19738663, 0.37329898, 0.73428538, 1.4748737", \
            "0.041838421, 0.051261923, 0.070855864, 0.1119657, 0.19741758, 0.37329275, 0.73425456, 1.4749817", \
            "0.041869321, 0.051264794, 0.070869865, 0.1119659, 0.1973835, 0.37324862, 0.73422599, 1.4748405", \
            "0.041874854, 0.05126718, 0.070875744, 0.11196794, 0.19741192, 0.37329104, 0.73424405, 1.4750198", \
            "0.041879853, 0.051263198, 0.070883283, 0.11197778, 0.19739622, 0.37325618, 0.73429359, 1.4749217", \
            "0.04190189, 0.051283927, 0.070900668, 0.11198025, 0.19738744, 0.37323296, 0.73429397, 1.4750448");
        }
        fall_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.025535179, 0.028693061, 0.034579838, 0.04564106, 0.067267093, 0.11174529, 0.20684396, 0.40837566", \
            "0.02553937, 0.028686986, 0.034580704, 0.045640532, 0.067270044, 0.11174714, 0.20684193, 0.40837632", \
            "0.025541207, 0.028693104, 0.034578518, 0.045648379, 0.067270959, 0.11175125, 0.20684215, 0.40838845", \
            "0.025543504, 0.028695646, 0.034585843, 0.04564982, 0.067272281, 0.11174806, 0.20684225, 0.40837724", \
            "0.025540146, 0.02869596, 0.034589588, 0.045650254, 0.06727019, 0.1117525, 0.20684441, 0.40837867", \
            "0.025547363, 0.028704492, 0.034593353, 0.045663261, 0.067273603, 0.11175413, 0.20683864, 0.40837219", \
            "0.025551751, 0.028707308, 0.034598261, 0.045662058, 0.067273926, 0.11175086, 0.20683669, 0.40837185", \
            "0.025567712, 0.028720768, 0.034612061, 0.045678006, 0.067282548, 0.1117479, 0.20683515, 0.40837445");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.58927298, 0.59742278, 0.61352011, 0.64559331, 0.71033451, 0.84166961, 1.10885, 1.6546544", \
            "0.59590237, 0.6040419, 0.62013716, 0.65222175, 0.71696852, 0.84823886, 1.1155456, 1.661291", \
            "0.61142236, 0.61956633, 0.63565324, 0.66771952, 0.73246446, 0.86377373, 1.1310372, 1.6767288", \
            "0.6495011, 0.65765103, 0.67372464, 0.70577777, 0.77052917, 0.90179432, 1.1689654, 1.7147919", \
            "0.72290638, 0.73105678, 0.74712981, 0.77917442, 0.84390984, 0.97517576, 1.2423091, 1.7880608", \
            "0.85430936, 0.8624602, 0.87851373, 0.91054691, 0.97524933, 1.1064406, 1.3735614, 1.9193317", \
            "1.0864597, 1.0946194, 1.1106721, 1.1426814, 1.2073549, 1.3385486, 1.6056273, 2.1512785", \
            "1.4841121, 1.4922308, 1.5082964, 1.5403127, 1.6049758, 1.736077, 2.0031082, 2.5486535");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.39124091, 0.39590001, 0.40406661, 0.41783655, 0.44105154, 0.48200466, 0.55989863, 0.71612707", \
            "0.3977895, 0.40244698, 0.4106188, 0.4243842, 0.4475921, 0.48854837, 0.56644344, 0.722714", \
            "0.41637989, 0.42103662, 0.42920727, 0.44297543, 0.46618303, 0.50713148, 0.58503444, 0.74135758", \
            "0.46534803, 0.47001005, 0.47817344, 0.49193633, 0.51513814, 0.55608817, 0.63399217, 0.79051954", \
            "0.58765289, 0.59230621, 0.60046773, 0.61422536, 0.63741858, 0.67835787, 0.75625209, 0.91307363", \
            "0.87015573, 0.87480392, 0.88296733, 0.89672495, 0.91990398, 0.96083531, 1.0387109, 1.1957096", \
            "1.4432082, 1.4478619, 1.4560163, 1.4697775, 1.4929575, 1.5338739, 1.6117503, 1.7687769", \
            "2.609096, 2.6137335, 2.6219178, 2.6356921, 2.6589101, 2.699822, 2.7777173, 2.9347328");
        }
        rise_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.041598668, 0.051026497, 0.070704929, 0.11187959, 0.19740353, 0.37328165, 0.73428104, 1.4750326", \
            "0.041609434, 0.051030368, 0.070704576, 0.11190051, 0.19741541, 0.37326161, 0.7341799, 1.4750107", \
            "0.041607091, 0.051034712, 0.070706859, 0.11188853, 0.19740487, 0.3732699, 0.7342789, 1.4750399", \
            "0.041614928, 0.051037324, 0.070707164, 0.11188173, 0.19741499, 0.37328422, 0.73428181, 1.4748514", \
            "0.041605095, 0.051047187, 0.070711239, 0.11188621, 0.19741494, 0.37328278, 0.734288, 1.4750123", \
            "0.041608987, 0.051040733, 0.070712116, 0.11188864, 0.19740403, 0.37325595, 0.7342817, 1.4749728", \
            "0.041608255, 0.051044811, 0.070697114, 0.11187475, 0.19739166, 0.37328572, 0.73419867, 1.474958", \
            "0.041640333, 0.05104267, 0.070702767, 0.11189995, 0.19741586, 0.37328396, 0.73425912, 1.4749051");
        }
        fall_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010248519, 0.002100643, 0.0043056961, 0.0088254021, 0.018089461, 0.037078039, 0.075999");
          values ("0.024994336, 0.02812046, 0.034059286, 0.04523814, 0.067022767, 0.11163062, 0.20679326, 0.40838513", \
            "0.024995454, 0.028134089, 0.034056749, 0.045242786, 0.067023333, 0.11163057, 0.20679317, 0.40838755", \
            "0.025003346, 0.028112604, 0.034058459, 0.045251593, 0.067017803, 0.11163056, 0.20679249, 0.40838547", \
            "0.02499549, 0.028136127, 0.03406461, 0.045249491, 0.067020775, 0.11161835, 0.20679531, 0.40837428", \
            "0.024994657, 0.028125613, 0.034050853, 0.045238331, 0.067021196, 0.11163059, 0.20679722, 0.40837905", \
            "0.024998123, 0.02812646, 0.034066005, 0.045246034, 0.067024288, 0.11161882, 0.20679279, 0.40837825", \
            "0.025013831, 0.02814792, 0.03408112, 0.045274453, 0.067036893, 0.11164114, 0.20680073, 0.40838683", \
            "0.02510603, 0.028250093, 0.03418258, 0.045355963, 0.067107837, 0.11168274, 0.20681561, 0.40839358");
        }
      }
    }
  }
}

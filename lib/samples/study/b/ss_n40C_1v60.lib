/* Study sample of method b at ss_n40C_1v60 (library ulholdcontour_b_ss_n40C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_b_ss_n40C_1v60") {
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
  lu_table_template ("constraint_29x28") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28");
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
    /* left out: D setup_rising rise_constraint (kit median error 13.7% over the 10% bound) */
    /* left out: D setup_rising fall_constraint (kit median error 15.9% over the 10% bound) */
    /* left out: D hold_rising rise_constraint (kit median error 16.1% over the 10% bound) */
    /* left out: D hold_rising fall_constraint (kit median error 10.1% over the 10% bound) */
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
    /* left out: D setup_falling rise_constraint (kit median error 55.5% over the 10% bound) */
    /* left out: D hold_falling rise_constraint (kit median error 50.1% over the 10% bound) */
    /* left out: D hold_falling fall_constraint (kit median error 12.0% over the 10% bound) */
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
        fall_constraint ("constraint_29x28") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.1574869, 0.17952687, 0.20156683, 0.2236068, 0.23663437, 0.24966194, 0.26268951, 0.27571708, 0.30177222, 0.32782736, 0.3538825, 0.37993764, 0.3929652, 0.40599277, 0.43204791, 0.45810305, 0.48415819, 0.53626847, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.2750999, 3.3983071, 3.5215142, 3.5831178, 3.6447214, 3.7679285, 3.8295321, 3.8911357, 4.0143428, 4.13755, 4.2607571, 4.3839643, 4.5071714, 4.568775, 4.6303786, 4.7535857, 4.8767929, 5");
          values ("0.057976169, 0.040536, -0.011592447, -0.062901497, -0.31092693, -0.54854034, -0.80108401, -1.0346046, -1.2556346, -1.4675194, -1.5643255, -1.5944295, -1.6074886, -1.6084478, -1.6074985, -1.6034312, -1.6014471, -1.5994947, -1.5974312, -1.5954301, -1.5944606, -1.5944504, -1.5934848, -1.5934845, -1.5934534, -1.5924609, -1.5924592, -1.591472", \
            "0.076045105, 0.058513851, 0.0070214063, -0.044861914, -0.29323699, -0.53086825, -0.78346192, -1.0170161, -1.2380461, -1.4498473, -1.5460534, -1.576422, -1.5894165, -1.5904427, -1.5894265, -1.585462, -1.583478, -1.5814256, -1.5794592, -1.577458, -1.5764885, -1.5754783, -1.5754127, -1.5744124, -1.5744813, -1.5744705, -1.5734688, -1.5734999", \
            "0.12543758, 0.10737798, 0.057347708, 0.0052582388, -0.24427768, -0.48176749, -0.73439629, -0.96804099, -1.1891845, -1.4011023, -1.4961084, -1.526477, -1.5394679, -1.5394941, -1.5384779, -1.5344135, -1.5324945, -1.5314825, -1.5284315, -1.5264304, -1.5254609, -1.5254368, -1.5244267, -1.5244761, -1.5234953, -1.5234845, -1.5234307, -1.5224139", \
            "0.13809921, 0.11994857, 0.070105538, 0.0181179, -0.23162119, -0.469111, -0.72168971, -0.95533442, -1.176553, -1.3885208, -1.4832269, -1.5134433, -1.5264943, -1.5264205, -1.5254385, -1.5214669, -1.5194479, -1.5184984, -1.5154474, -1.5134425, -1.512473, -1.5124761, -1.511466, -1.5114155, -1.5104402, -1.5104294, -1.5104513, -1.5094345", \
            "0.15078645, 0.13257947, 0.082909911, 0.03098308, -0.21888568, -0.45637549, -0.70888011, -0.94257481, -1.1638419, -1.3758314, -1.4703797, -1.5004961, -1.5134393, -1.5134417, -1.5124425, -1.5084964, -1.5064774, -1.5054278, -1.5024144, -1.5004095, -1.4994632, -1.4984663, -1.498429, -1.4984949, -1.4974945, -1.4974208, -1.4974428, -1.4964415", \
            "0.16347666, 0.14526968, 0.095740117, 0.043864021, -0.20610821, -0.44347703, -0.69605606, -0.92975076, -1.1510678, -1.3631073, -1.4582241, -1.489671, -1.5032856, -1.5042974, -1.5043034, -1.5003572, -1.4983382, -1.4963505, -1.4934282, -1.4915064, -1.4904601, -1.4895338, -1.4894965, -1.4895624, -1.4885578, -1.488575, -1.4885993, -1.487598", \
            "0.17628159, 0.15799565, 0.10857277, 0.05677514, -0.19325399, -0.43056629, -0.68319508, -0.91686942, -1.1382113, -1.3503263, -1.4534288, -1.4966577, -1.5282364, -1.5377419, -1.5427402, -1.5438415, -1.5418225, -1.5398347, -1.5358497, -1.5329279, -1.5318984, -1.5299722, -1.5299448, -1.5290107, -1.5290062, -1.5280367, -1.5280609, -1.528098", \
            "0.18382536, 0.16553942, 0.11611654, 0.064405106, -0.18562403, -0.42293632, -0.6755195, -0.90924383, -1.1306358, -1.3427508, -1.4458533, -1.4947767, -1.5337653, -1.5487948, -1.5593087, -1.5678373, -1.5678406, -1.5658528, -1.5618678, -1.557946, -1.5560165, -1.5539903, -1.5530629, -1.5530328, -1.5530282, -1.5520588, -1.552083, -1.55112", \
            "0.19138502, 0.17304907, 0.12373676, 0.072043294, -0.17798584, -0.41529813, -0.66782771, -0.90160047, -1.1229924, -1.3351074, -1.4382908, -1.4892199, -1.5342105, -1.5529278, -1.5688623, -1.5879277, -1.5909424, -1.590967, -1.5879506, -1.5839669, -1.5810374, -1.579104, -1.5770767, -1.5770465, -1.5761036, -1.5760956, -1.5751607, -1.5751977", \
            "0.19895734, 0.18062139, 0.13130908, 0.0796965, -0.17033263, -0.40764493, -0.6601745, -0.89394726, -1.1153892, -1.3275042, -1.4306876, -1.4816167, -1.5315731, -1.5528699, -1.5719942, -1.6009879, -1.6097655, -1.6140424, -1.6140742, -1.6100905, -1.6061611, -1.6031277, -1.6021752, -1.6011626, -1.6002197, -1.5992117, -1.5992523, -1.5982893", \
            "0.20655185, 0.1882159, 0.13895445, 0.087342884, -0.16262983, -0.39989624, -0.65247495, -0.8862512, -1.1077093, -1.3198828, -1.4230729, -1.474052, -1.5245693, -1.549702, -1.5711945, -1.608112, -1.621941, -1.6311781, -1.6382562, -1.6362674, -1.6322633, -1.6283299, -1.6263097, -1.6252971, -1.6243366, -1.6233234, -1.6223885, -1.6223846", \
            "0.22174957, 0.20341363, 0.15420712, 0.10269308, -0.14719278, -0.3844592, -0.6370379, -0.87087271, -1.0923808, -1.3046043, -1.4077944, -1.4587642, -1.5093344, -1.534467, -1.5595043, -1.6074285, -1.6280847, -1.6465035, -1.6735891, -1.684562, -1.6836052, -1.6806871, -1.6766669, -1.6756543, -1.6736111, -1.6716978, -1.6706931, -1.6696892", \
            "0.23695185, 0.21861591, 0.16948954, 0.11804922, -0.13171012, -0.36902241, -0.62155457, -0.85542815, -1.0770034, -1.2892434, -1.3924835, -1.4434533, -1.494009, -1.5191916, -1.5442318, -1.5940586, -1.6188492, -1.6431498, -1.6839115, -1.71422, -1.7291321, -1.732035, -1.7290988, -1.7270862, -1.725043, -1.7221125, -1.7191078, -1.7181519", \
            "0.25220939, 0.23387345, 0.18474708, 0.13345102, -0.11614045, -0.35350274, -0.60608491, -0.83995848, -1.0615337, -1.2738571, -1.3770972, -1.4280913, -1.4786969, -1.5038318, -1.5288984, -1.5787251, -1.6035657, -1.6282507, -1.677429, -1.7201841, -1.7538413, -1.7735397, -1.7785192, -1.7785363, -1.7775204, -1.7735899, -1.7695608, -1.7676049", \
            "0.26751514, 0.24912919, 0.2001072, 0.14885597, -0.10060442, -0.33796671, -0.59054888, -0.82448201, -1.0461205, -1.2584641, -1.3617287, -1.4127228, -1.4633158, -1.4884507, -1.5135672, -1.5634, -1.5881917, -1.6129256, -1.6620978, -1.7109773, -1.7557818, -1.7919796, -1.8160526, -1.8219878, -1.8250908, -1.8250696, -1.8220964, -1.8181091", \
            "0.27514721, 0.25676127, 0.20773927, 0.15655124, -0.092811381, -0.33017367, -0.58275584, -0.81673897, -1.0384275, -1.2507711, -1.3540357, -1.4050297, -1.4556228, -1.4808095, -1.5058729, -1.5557057, -1.5805389, -1.6052728, -1.654445, -1.7033246, -1.7518875, -1.7930756, -1.8254572, -1.8369941, -1.8442876, -1.849271, -1.8472586, -1.8443739", \
            "0.28277625, 0.26439031, 0.21540833, 0.16423895, -0.085051699, -0.32241399, -0.57504616, -0.80902929, -1.0306678, -1.2430614, -1.346376, -1.3973572, -1.4479503, -1.473137, -1.4982045, -1.5480373, -1.5728705, -1.5975929, -1.6467651, -1.6956321, -1.7442468, -1.7905366, -1.8290924, -1.8446769, -1.857432, -1.8704559, -1.8725024, -1.8705678", \
            "0.2980065, 0.27962649, 0.2306762, 0.17956657, -0.069539388, -0.30690168, -0.55956258, -0.7936083, -1.0153215, -1.227711, -1.3310256, -1.3820569, -1.432659, -1.4578456, -1.4829132, -1.5327431, -1.5575764, -1.5822988, -1.6314631, -1.6803835, -1.7289201, -1.7772557, -1.8248058, -1.8456696, -1.8648928, -1.8967787, -1.91473, -1.9187956", \
            "0.31316948, 0.29478947, 0.24583918, 0.19482316, -0.054142635, -0.29141117, -0.54417518, -0.7782209, -0.99999353, -1.2124511, -1.3157657, -1.3667847, -1.4173868, -1.4425735, -1.4676504, -1.5175304, -1.5423637, -1.5670804, -1.6162948, -1.6651343, -1.7137768, -1.7620484, -1.8100755, -1.8339931, -1.8578294, -1.8999201, -1.9347178, -1.9567927", \
            "0.3282647, 0.3098847, 0.26098426, 0.20999607, -0.038835375, -0.27602502, -0.5288705, -0.76297911, -0.98478433, -1.1972638, -1.3005889, -1.3516079, -1.4022722, -1.4274589, -1.4524931, -1.5023922, -1.5272254, -1.5519422, -1.6011621, -1.6500552, -1.6986174, -1.7469607, -1.7949875, -1.8189051, -1.8427415, -1.8902546, -1.9343435, -1.9712324", \
            "0.3581215, 0.3397415, 0.29088609, 0.23995889, -0.0085158838, -0.24562389, -0.49863718, -0.73282953, -0.95470506, -1.1672585, -1.2706335, -1.3217025, -1.3722936, -1.3975303, -1.4225689, -1.4725133, -1.4972886, -1.5220633, -1.5712688, -1.6202119, -1.6687741, -1.7171174, -1.7651147, -1.7890823, -1.8129186, -1.8604317, -1.9077111, -1.9547275", \
            "0.41635075, 0.39790887, 0.34912927, 0.29834924, 0.050404787, -0.18639715, -0.43971302, -0.67419683, -0.89622281, -1.1089279, -1.2123029, -1.2634219, -1.3140536, -1.3392407, -1.3643789, -1.4142732, -1.4391205, -1.4638733, -1.5131074, -1.5620052, -1.6106627, -1.659006, -1.7070518, -1.7310194, -1.7548558, -1.8024189, -1.8496983, -1.8967176", \
            "0.52728502, 0.50874513, 0.45996553, 0.40932968, 0.16222197, -0.074029559, -0.32730178, -0.56236587, -0.78482862, -0.99780898, -1.1013161, -1.1524352, -1.2031311, -1.2283682, -1.2535064, -1.3034459, -1.3282931, -1.353046, -1.4023435, -1.4513272, -1.4999928, -1.548336, -1.5964739, -1.6204415, -1.6443278, -1.6918909, -1.7392203, -1.786268", \
            "0.63258638, 0.61391931, 0.56508971, 0.51452106, 0.26798016, 0.032204657, -0.2208935, -0.45613165, -0.67897712, -0.89225909, -0.99589817, -1.0470772, -1.0978278, -1.1230649, -1.1482031, -1.1982319, -1.2231291, -1.2478997, -1.2972134, -1.3462471, -1.3949261, -1.4433436, -1.4914695, -1.5154371, -1.5393235, -1.5868866, -1.634266, -1.6813608", \
            "0.86655303, 0.84777728, 0.79871582, 0.74808861, 0.50228679, 0.26727576, 0.014511062, -0.22064675, -0.44370548, -0.65745134, -0.76143966, -0.81277503, -0.86370687, -0.88903837, -0.91426757, -0.96444249, -0.98939484, -1.014249, -1.0637257, -1.1128676, -1.1616907, -1.2102032, -1.2584025, -1.2824249, -1.3063686, -1.3540497, -1.4014791, -1.4486377", \
            "1.085992, 1.0671147, 1.0178364, 0.96714036, 0.72148122, 0.4869392, 0.23445233, -0.00070842473, -0.22383923, -0.43773259, -0.54177091, -0.59315628, -0.64412238, -0.66950388, -0.69473309, -0.74495016, -0.76995251, -0.79483202, -0.84439116, -0.89360863, -0.9425256, -0.99112921, -1.0395118, -1.0635342, -1.0875325, -1.1353298, -1.1828686, -1.2301616", \
            "1.4967007, 1.4776736, 1.428092, 1.377164, 1.131136, 0.89678824, 0.64463959, 0.40955866, 0.18635846, -0.027714032, -0.13190623, -0.18336608, -0.23441487, -0.25979636, -0.28508831, -0.33539731, -0.36044966, -0.38535418, -0.43497008, -0.48427628, -0.53326902, -0.58196518, -0.63036818, -0.65446337, -0.67848962, -0.7263417, -0.77395956, -0.8213213", \
            "1.8819051, 1.8627719, 1.812959, 1.7618382, 1.515099, 1.2804312, 1.0282826, 0.79320055, 0.57000034, 0.35584157, 0.25158369, 0.20007383, 0.14896304, 0.12353155, 0.098239192, 0.047865132, 0.022812787, -0.0021417302, -0.051833551, -0.1011956, -0.15025071, -0.199017, -0.24748449, -0.27162968, -0.29568353, -0.34360919, -0.39127706, -0.43869257", \
            "2.249057, 2.2298948, 2.1799017, 2.1285923, 1.8810899, 1.6458211, 1.393404, 1.1583542, 0.93508964, 0.72084115, 0.61658327, 0.56502342, 0.51391263, 0.48848113, 0.46313877, 0.4127582, 0.38765586, 0.36269447, 0.31297978, 0.2635656, 0.21446191, 0.16564562, 0.11713977, 0.092994581, 0.068890735, 0.020915099, -0.026802763, -0.074279375");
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

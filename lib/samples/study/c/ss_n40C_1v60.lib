/* Study sample of method c at ss_n40C_1v60 (library ulholdcontour_c_ss_n40C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_c_ss_n40C_1v60") {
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
  lu_table_template ("constraint_14x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_16x15") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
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
        rise_constraint ("constraint_16x15") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.2894427, 2.535857, 3.0286856, 3.5215142, 4.0143428, 4.5071714, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.32782736, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 5");
          values ("0.19953865, 0.17916829, 0.099912295, 0.063953119, 0.03493637, -0.011864876, -0.049774708, -0.082434125, -0.14981133, -0.21182909, -0.26897928, -0.32109982, -0.36910577, -0.41408124, -0.49696376", \
            "0.22311536, 0.20350236, 0.12344789, 0.087446549, 0.058417341, 0.011223611, -0.027833742, -0.061945231, -0.13099124, -0.19177848, -0.24887447, -0.30207151, -0.35103218, -0.3964973, -0.47986112", \
            "0.28954257, 0.27099286, 0.19310918, 0.15659434, 0.12589505, 0.075255766, 0.03270008, -0.0049952101, -0.082327208, -0.14885051, -0.20769323, -0.26048063, -0.30910007, -0.35481028, -0.43953237", \
            "0.36342254, 0.34500115, 0.26746371, 0.23073023, 0.19900717, 0.1451815, 0.099504559, 0.058733336, -0.025096378, -0.097270119, -0.16124953, -0.21860368, -0.27050418, -0.31794343, -0.40354011", \
            "0.5301216, 0.51176009, 0.43511076, 0.3970491, 0.36457593, 0.30837048, 0.25909727, 0.21432088, 0.12108766, 0.040426069, -0.031526248, -0.09657033, -0.1559769, -0.21070455, -0.30885853", \
            "0.68227134, 0.66387978, 0.58729086, 0.54909681, 0.51570012, 0.45865854, 0.40883679, 0.36352017, 0.26813783, 0.18394009, 0.1077562, 0.038255092, -0.025905651, -0.085440257, -0.19331208", \
            "0.95403644, 0.93578217, 0.86055035, 0.82252688, 0.78903473, 0.7304288, 0.67953561, 0.63343562, 0.53631585, 0.45058829, 0.37289583, 0.30143159, 0.23493052, 0.17261607, 0.057916382", \
            "1.2337207, 1.2158587, 1.1457594, 1.1086083, 1.0752977, 1.0167573, 0.96513129, 0.91834822, 0.82013225, 0.73344793, 0.65481321, 0.58240751, 0.51513421, 0.45209686, 0.33627386", \
            "1.4866965, 1.4688601, 1.4022142, 1.3684733, 1.3359551, 1.2778534, 1.226248, 1.1791619, 1.0799284, 0.99260313, 0.9133994, 0.84035317, 0.77238804, 0.70866445, 0.59139618", \
            "1.6065988, 1.588789, 1.5221104, 1.4905617, 1.4590358, 1.4012434, 1.3498375, 1.3026636, 1.2032265, 1.1155073, 1.0360585, 0.96282407, 0.89462983, 0.83063681, 0.7127763", \
            "1.7228603, 1.7051055, 1.6382036, 1.6078337, 1.5779507, 1.5207665, 1.4695192, 1.4224023, 1.3228006, 1.2347477, 1.1550702, 1.0816591, 1.013284, 0.94908076, 0.83070699", \
            "1.9461149, 1.9283866, 1.8612645, 1.8309145, 1.8043294, 1.7497628, 1.6988361, 1.6519977, 1.5523825, 1.4638832, 1.3836872, 1.309972, 1.2413197, 1.1767901, 1.0575582", \
            "2.1588015, 2.1412275, 2.0739547, 2.0431491, 2.0172327, 1.9671455, 1.9169726, 1.8703709, 1.7709313, 1.6824124, 1.6018183, 1.5277351, 1.4588334, 1.3941139, 1.2742484", \
            "2.3627379, 2.3452712, 2.2780164, 2.2468211, 2.2205687, 2.1741874, 2.125664, 2.0794293, 1.9802174, 1.8918676, 1.8111175, 1.7366307, 1.6674812, 1.6026082, 1.4823341", \
            "2.5592288, 2.541854, 2.4745262, 2.4431197, 2.4164775, 2.3717906, 2.3261076, 2.2804411, 2.1816797, 2.0933593, 2.0127019, 1.9380422, 1.868605, 1.8035018, 1.6829242", \
            "2.7492439, 2.7318235, 2.6645097, 2.6330121, 2.6060721, 2.5614593, 2.5190348, 2.4743745, 2.3762277, 2.2879097, 2.2074429, 2.1327935, 2.0630768, 1.9977717, 1.8769408");
        }
        fall_constraint ("constraint_14x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 4.5071714, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.32782736, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.37619641, 0.35771315, 0.27970983, 0.24175298, 0.20976421, 0.15580958, 0.064842889, -0.02865931, -0.11254631, -0.25997203, -0.38884572, -0.50814315", \
            "0.40311749, 0.38481646, 0.30620767, 0.26804298, 0.23595801, 0.18205064, 0.091502005, -0.0014960416, -0.085040936, -0.23208476, -0.36064111, -0.47870941", \
            "0.56665509, 0.54837841, 0.47526504, 0.43856173, 0.40649977, 0.35112507, 0.26048476, 0.1683765, 0.085931551, -0.059685131, -0.1874796, -0.30395794", \
            "0.77556882, 0.75727063, 0.68478198, 0.6496783, 0.61820853, 0.56259756, 0.46933453, 0.37627672, 0.29366034, 0.14831604, 0.020556859, -0.095881531", \
            "0.98728387, 0.96893176, 0.89602237, 0.86160858, 0.83051431, 0.77545512, 0.68105666, 0.58632728, 0.50269636, 0.35586234, 0.22688556, 0.10976651", \
            "1.3908966, 1.3726339, 1.2994122, 1.2642347, 1.2332553, 1.1777883, 1.0823136, 0.98518281, 0.89952082, 0.7502284, 0.61984626, 0.50206225", \
            "1.8331169, 1.8152275, 1.7417627, 1.7055423, 1.6737623, 1.6178091, 1.521396, 1.4230039, 1.335705, 1.1839977, 1.0523485, 0.93409335", \
            "2.2489248, 2.2315443, 2.1583311, 2.1213417, 2.0888609, 2.0321441, 1.9353608, 1.8365433, 1.7483362, 1.5944482, 1.4614438, 1.3424975", \
            "2.6412552, 2.6249138, 2.5536361, 2.5162869, 2.4834238, 2.4259684, 2.3288703, 2.2298815, 2.1413987, 1.9860255, 1.8515773, 1.7318469", \
            "3.0107777, 2.9974539, 2.9321863, 2.89516, 2.8622227, 2.8043771, 2.7068234, 2.6077182, 2.5191595, 2.3630586, 2.2274108, 2.106682", \
            "3.3618647, 3.350217, 3.2959131, 3.2607246, 3.2281802, 3.1702, 3.072263, 2.9730767, 2.884672, 2.7282436, 2.5917066, 2.4700767", \
            "3.7018911, 3.6908879, 3.6442708, 3.6139633, 3.5830513, 3.5254658, 3.4272918, 3.3281022, 3.2397689, 3.0834627, 2.9463675, 2.8239072", \
            "4.0333918, 4.0229023, 3.9799834, 3.9544862, 3.9275682, 3.8718167, 3.7735279, 3.674345, 3.586036, 3.4299706, 3.2925775, 3.1695634", \
            "4.3579592, 4.3478032, 4.3075873, 4.2842139, 4.2616776, 4.210025, 4.1120237, 4.0128028, 3.9245468, 3.768811, 3.6314316, 3.5080416");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_14x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 4.5071714, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.32782736, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.050737529, 0.069087851, 0.13755163, 0.1656848, 0.19261668, 0.24469714, 0.33845578, 0.43622351, 0.52339397, 0.67480824, 0.80604664, 0.9275102", \
            "0.040422943, 0.058810358, 0.12737353, 0.15539112, 0.18215189, 0.23409743, 0.32786841, 0.4255457, 0.51282633, 0.66463871, 0.79593547, 0.91633102", \
            "0.025066731, 0.043060661, 0.11631308, 0.14832352, 0.17585742, 0.22685571, 0.32033004, 0.41776908, 0.50517876, 0.65836419, 0.7911464, 0.91124513", \
            "0.03584548, 0.053826224, 0.12769059, 0.16167777, 0.19079316, 0.24235214, 0.33409003, 0.43059139, 0.51747825, 0.6704228, 0.80429143, 0.92551834", \
            "0.059233715, 0.077310004, 0.15119296, 0.18621704, 0.2163714, 0.26944051, 0.36128671, 0.45696974, 0.54294279, 0.69467258, 0.82817589, 0.94919885", \
            "0.10612904, 0.12411611, 0.19821482, 0.23411083, 0.26569245, 0.32076454, 0.41465664, 0.51075031, 0.5971347, 0.7496207, 0.88325511, 1.0039921", \
            "0.15407323, 0.17156173, 0.24569245, 0.28261692, 0.31505624, 0.37200154, 0.46810245, 0.56514889, 0.65187734, 0.80524652, 0.93971845, 1.0606068", \
            "0.19811513, 0.21507874, 0.28869934, 0.32639646, 0.35943155, 0.41732567, 0.51503806, 0.61336355, 0.70044599, 0.85410678, 0.98918674, 1.1106827", \
            "0.24461283, 0.26045277, 0.33193764, 0.36976093, 0.4031648, 0.46165728, 0.56047863, 0.6598042, 0.74745802, 0.90143845, 1.0366767, 1.15849", \
            "0.29816454, 0.31076775, 0.37584029, 0.41317409, 0.44657394, 0.50534738, 0.60492519, 0.7049351, 0.79321113, 0.94761246, 1.0829354, 1.2048732", \
            "0.35769533, 0.36852348, 0.4218346, 0.4572041, 0.49003327, 0.54871999, 0.64867681, 0.74919971, 0.83804683, 0.9929461, 1.1283324, 1.2503041", \
            "0.41761852, 0.42775374, 0.47292929, 0.50301497, 0.53410886, 0.59208919, 0.69210176, 0.79291376, 0.88212368, 1.0376298, 1.1731643, 1.2950946", \
            "0.47706126, 0.48658356, 0.5278426, 0.55279188, 0.5795057, 0.63556222, 0.73534351, 0.83644266, 0.92583922, 1.0818579, 1.2175351, 1.3395005", \
            "0.53557923, 0.54468665, 0.58311807, 0.60588438, 0.6278284, 0.67936327, 0.77860316, 0.87975407, 0.96922347, 1.1256585, 1.261621, 1.3835874");
        }
        fall_constraint ("constraint_16x15") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.2894427, 2.535857, 3.0286856, 3.5215142, 4.0143428, 4.5071714, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.32782736, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 5");
          values ("-0.0061323365, 0.009106169, 0.078510475, 0.11683817, 0.15182958, 0.21579314, 0.27488917, 0.33118802, 0.45459049, 0.5666506, 0.66975758, 0.7647251, 0.85265384, 0.93460983, 1.0844961", \
            "-0.019608855, -0.0032972875, 0.06450312, 0.10192318, 0.13613635, 0.19879944, 0.2564533, 0.31104815, 0.43151377, 0.5433315, 0.64728972, 0.74399327, 0.83339317, 0.91626673, 1.0667959", \
            "-0.043517615, -0.025896391, 0.043449459, 0.079486536, 0.11135661, 0.16900752, 0.22232178, 0.27286957, 0.38446306, 0.48817626, 0.58638134, 0.68029457, 0.76966436, 0.85407504, 1.0084676", \
            "-0.058127682, -0.040205787, 0.029616972, 0.06463303, 0.095458624, 0.15013351, 0.20007274, 0.24738759, 0.35205659, 0.44952519, 0.54147409, 0.62917619, 0.71349554, 0.7945815, 0.94661135", \
            "-0.093366967, -0.075446328, -0.0038089684, 0.030514591, 0.061008793, 0.11454235, 0.16170927, 0.20525088, 0.29976865, 0.3873422, 0.46992251, 0.54857503, 0.62393794, 0.69628463, 0.83305447", \
            "-0.13103078, -0.11316277, -0.041368241, -0.0065541087, 0.023700297, 0.077105242, 0.12443057, 0.1678241, 0.26047683, 0.34408129, 0.42166116, 0.49509765, 0.56505066, 0.63202471, 0.7582339", \
            "-0.20540326, -0.18819122, -0.1192641, -0.084446678, -0.053966572, -0.0012088067, 0.045671661, 0.089007077, 0.18119669, 0.26380858, 0.33994623, 0.4111038, 0.47820998, 0.54196315, 0.6605845", \
            "-0.28323381, -0.26712314, -0.20684809, -0.17389491, -0.14395588, -0.091405288, -0.045315351, -0.0027717721, 0.08854629, 0.17043484, 0.24561739, 0.31571511, 0.38176155, 0.44437391, 0.56108258", \
            "-0.35554166, -0.3402047, -0.28709862, -0.2592645, -0.23113467, -0.17974436, -0.1341394, -0.09218111, -0.0024219338, 0.078714514, 0.1532869, 0.22276027, 0.28811546, 0.34996461, 0.46508491", \
            "-0.39124951, -0.37615494, -0.32474486, -0.30001896, -0.27356403, -0.22318652, -0.17792026, -0.13623175, -0.047230776, 0.033392047, 0.10764502, 0.17682316, 0.24187936, 0.30341508, 0.41781475", \
            "-0.42664598, -0.41185598, -0.36182779, -0.33920096, -0.31509451, -0.26618869, -0.22134843, -0.17994415, -0.091509785, -0.011592865, 0.062273262, 0.1311711, 0.19594323, 0.25720617, 0.37093907", \
            "-0.49688926, -0.48259931, -0.43522846, -0.4142835, -0.39494598, -0.35069633, -0.30718613, -0.266402, -0.17915746, -0.10052399, -0.02759606, 0.040610318, 0.10485899, 0.1655981, 0.27817304", \
            "-0.5664233, -0.55262375, -0.50781665, -0.48799993, -0.47064708, -0.43310336, -0.39171124, -0.35175645, -0.26585493, -0.1881503, -0.11635565, -0.048944008, 0.014682774, 0.074883687, 0.18642425", \
            "-0.63547186, -0.62214919, -0.57986404, -0.56104566, -0.54466052, -0.51299248, -0.47483655, -0.43613593, -0.35167676, -0.27486159, -0.20403864, -0.13762007, -0.07471233, -0.015040929, 0.095503204", \
            "-0.70407691, -0.69124576, -0.65132453, -0.63362516, -0.61805317, -0.59013027, -0.55649111, -0.51950348, -0.43670421, -0.36089413, -0.29093248, -0.22537493, -0.16329311, -0.10426865, 0.0053427425", \
            "-0.77238341, -0.76000898, -0.72237855, -0.70582248, -0.69111372, -0.66519448, -0.63655199, -0.60177236, -0.52098652, -0.44637977, -0.37711706, -0.31234958, -0.25111339, -0.19281927, -0.084228147");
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
}

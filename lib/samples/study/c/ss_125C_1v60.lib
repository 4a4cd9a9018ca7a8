/* Study sample of method c at ss_125C_1v60 (library ulholdcontour_c_ss_125C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_c_ss_125C_1v60") {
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
  nom_temperature : 125;
  operating_conditions ("ss_125C_1v60") {
    process : 1;
    voltage : 1.6;
    temperature : 125;
  }
  default_operating_conditions : "ss_125C_1v60";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWR, 1.6);
  lu_table_template ("constraint_13x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_16x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("delay_8x8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    /* run: make hot of 2026-12-23 at c926d8d */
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
      capacitance : 0.0020084668;
      rise_capacitance : 0.0020085025;
      fall_capacitance : 0.002008431;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0017918774;
      rise_capacitance : 0.0017924989;
      fall_capacitance : 0.0017912558;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_13x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.19246675, 0.17468435, 0.14075471, 0.11521062, 0.072656254, 0.043236264, 0.0020952649, -0.030523276, -0.05402003, -0.086726358, -0.10866424, -0.12256965", \
            "0.21495893, 0.19738133, 0.16286354, 0.13730987, 0.094470105, 0.064467574, 0.021863896, -0.012383998, -0.036909234, -0.070539797, -0.092723789, -0.10671991", \
            "0.33352082, 0.31688802, 0.28256584, 0.25534629, 0.20831074, 0.17395526, 0.12322442, 0.080321691, 0.048455279, 0.0039545451, -0.025025938, -0.042901155", \
            "0.46262404, 0.44620665, 0.41116576, 0.38208752, 0.33080422, 0.29337644, 0.23706547, 0.18814863, 0.15072318, 0.096975875, 0.060513142, 0.036850511", \
            "0.57199758, 0.55568286, 0.52038567, 0.4904881, 0.43640651, 0.3969656, 0.33804161, 0.28642624, 0.24601681, 0.18549272, 0.14301525, 0.11443792", \
            "0.66576789, 0.64957302, 0.61407975, 0.5836125, 0.52791834, 0.48707808, 0.42625002, 0.37335304, 0.33188302, 0.26863736, 0.22218653, 0.18969074", \
            "0.74852821, 0.73240042, 0.69673121, 0.66578384, 0.60902377, 0.56716094, 0.50449148, 0.45031475, 0.40810632, 0.34371759, 0.29566963, 0.2608907", \
            "0.91378878, 0.89771899, 0.8619295, 0.83022566, 0.77171052, 0.72807267, 0.66260271, 0.60573678, 0.56178378, 0.49541071, 0.44555177, 0.40864706", \
            "1.0491187, 1.0332428, 0.99779202, 0.96573763, 0.90604443, 0.86132637, 0.79416426, 0.73525636, 0.68974477, 0.62148425, 0.57048849, 0.53238639", \
            "1.1632583, 1.14765, 1.113212, 1.0812649, 1.020661, 0.97531616, 0.9068586, 0.84663392, 0.79982774, 0.72974354, 0.67768605, 0.63876387", \
            "1.2614424, 1.2461671, 1.2131112, 1.181769, 1.1206049, 1.0746963, 1.0052797, 0.944178, 0.89643389, 0.82469352, 0.7715856, 0.73191714", \
            "1.4240815, 1.4091484, 1.3785718, 1.3493864, 1.2880808, 1.2410505, 1.1702983, 1.1081214, 1.0591493, 0.98493204, 0.92978135, 0.88873701", \
            "1.5551972, 1.5403692, 1.5110168, 1.4842109, 1.4238796, 1.3759567, 1.3042301, 1.2411667, 1.1914883, 1.1157865, 1.0588718, 1.0164845");
        }
        fall_constraint ("constraint_16x12") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.3037856, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          values ("0.30344558, 0.28717546, 0.22362459, 0.17366923, 0.13615738, 0.077561086, 0.024111106, -0.018445242, -0.053472335, -0.083025386, -0.12974191, -0.16477424", \
            "0.32410698, 0.30798968, 0.24465345, 0.19453853, 0.15707626, 0.098898274, 0.045660486, 0.0031891496, -0.031767, -0.06126476, -0.10803542, -0.14305098", \
            "0.38936539, 0.37312559, 0.31141517, 0.26010221, 0.22196453, 0.16362138, 0.11065674, 0.068296048, 0.033329571, 0.0038990909, -0.042915319, -0.077956922", \
            "0.46051384, 0.44435087, 0.38385648, 0.33235505, 0.29352459, 0.23419926, 0.18078807, 0.13816308, 0.10301412, 0.073375317, 0.026298857, -0.0089672077", \
            "0.63060789, 0.61462575, 0.55542079, 0.50412881, 0.46467182, 0.40377194, 0.3489228, 0.30518169, 0.26904838, 0.23854141, 0.18999877, 0.15351757", \
            "0.78308373, 0.76733248, 0.70789847, 0.65609569, 0.61608482, 0.55420791, 0.49855241, 0.45423891, 0.41761681, 0.38666849, 0.33723971, 0.29992936", \
            "0.91977684, 0.90439041, 0.84439201, 0.79206269, 0.75148633, 0.68885649, 0.63267462, 0.58801088, 0.55112598, 0.51991899, 0.47001215, 0.43213299", \
            "1.0449625, 1.0298432, 0.96933107, 0.91651407, 0.87551594, 0.8122045, 0.75554774, 0.7105669, 0.67348539, 0.64210839, 0.59184742, 0.55364629", \
            "1.1804663, 1.1655074, 1.1045561, 1.0512788, 1.0098132, 0.94596212, 0.88880868, 0.84355187, 0.80622637, 0.77468887, 0.72418718, 0.68571054", \
            "1.3056237, 1.2906805, 1.2293624, 1.175687, 1.133889, 1.0695243, 1.0118511, 0.96625977, 0.92872181, 0.89704866, 0.84634013, 0.80773613", \
            "1.5326952, 1.517526, 1.4557776, 1.4013819, 1.3592297, 1.2940685, 1.2355606, 1.1893518, 1.1513718, 1.1193739, 1.0682924, 1.0294319", \
            "1.7363017, 1.720918, 1.6591405, 1.6044882, 1.562129, 1.4964621, 1.4373773, 1.3906436, 1.3521532, 1.3198375, 1.268373, 1.2292805", \
            "1.9222273, 1.9066945, 1.8453667, 1.7907298, 1.7484326, 1.6824479, 1.6230527, 1.5758599, 1.5369939, 1.5042898, 1.4523213, 1.4130572", \
            "2.0942877, 2.0786412, 2.0180763, 1.9637603, 1.9215741, 1.8556137, 1.7961186, 1.748583, 1.7094182, 1.6763735, 1.6238781, 1.5843465", \
            "2.2551889, 2.2395177, 2.1798832, 2.1261544, 2.0842128, 2.0184549, 1.9588457, 1.9111531, 1.8717924, 1.8385079, 1.785475, 1.7456414", \
            "2.5508137, 2.535059, 2.4774357, 2.4253759, 2.3843152, 2.3193585, 2.2599211, 2.212176, 2.1726241, 2.1390334, 2.0853344, 2.0447735");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_16x12") {
          index_1 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.3037856, 1.5501999, 2.0430284, 2.535857, 3.0286856, 3.5215142, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          values ("0.025311811, 0.041378885, 0.095460555, 0.14400806, 0.18330698, 0.24568701, 0.30224572, 0.34695219, 0.38349744, 0.41416621, 0.46270728, 0.49913365", \
            "0.014626507, 0.030829621, 0.085167259, 0.1336853, 0.17297243, 0.23544322, 0.29220737, 0.33717201, 0.37392072, 0.40477907, 0.45351751, 0.49010615", \
            "0.0036164563, 0.019518771, 0.075072656, 0.1231115, 0.16204886, 0.2243564, 0.28151553, 0.32702066, 0.36446593, 0.39575603, 0.4452168, 0.48211892", \
            "0.00085960929, 0.016683588, 0.073597886, 0.12189615, 0.1605969, 0.22237248, 0.27937798, 0.32500958, 0.36260871, 0.39426309, 0.4441363, 0.48135489", \
            "0.011579891, 0.027291236, 0.085489692, 0.13492727, 0.1738314, 0.23507922, 0.29103853, 0.33597204, 0.37321652, 0.40467867, 0.45478027, 0.49245167", \
            "0.020662651, 0.036026861, 0.095002063, 0.14578887, 0.1853647, 0.24740482, 0.3035295, 0.34839434, 0.38553863, 0.41693079, 0.46692472, 0.5046555", \
            "0.02653371, 0.041433025, 0.10127557, 0.1531871, 0.19338413, 0.25617127, 0.31271672, 0.35782066, 0.39511234, 0.42657458, 0.47675384, 0.51465347", \
            "0.030550559, 0.045174143, 0.10567799, 0.15844327, 0.19918217, 0.26250227, 0.31961136, 0.36503552, 0.40252976, 0.43423444, 0.48484229, 0.52303734", \
            "0.035342039, 0.049715042, 0.11083521, 0.16441532, 0.2055787, 0.26938886, 0.32698298, 0.37278888, 0.41054161, 0.44248422, 0.49356177, 0.53213051", \
            "0.040159415, 0.05446022, 0.11607199, 0.17034722, 0.21186499, 0.27615601, 0.33412665, 0.38022089, 0.41829482, 0.4504664, 0.5019496, 0.54088997", \
            "0.05067629, 0.065014446, 0.12726106, 0.18246834, 0.22465445, 0.28967015, 0.34808466, 0.39462339, 0.43308539, 0.46564271, 0.51796792, 0.55761913", \
            "0.06288897, 0.077411237, 0.13969815, 0.19545879, 0.23804425, 0.30355224, 0.36221361, 0.40905349, 0.44774072, 0.48057792, 0.53346109, 0.57374294", \
            "0.077361669, 0.091867045, 0.15370383, 0.20957214, 0.25228962, 0.31810058, 0.37702518, 0.42398342, 0.46277782, 0.49580127, 0.5490355, 0.58979902", \
            "0.093896373, 0.10839384, 0.16939218, 0.224979, 0.26767337, 0.33351688, 0.39259444, 0.43956892, 0.47852486, 0.51156905, 0.564976, 0.60609585", \
            "0.11234755, 0.1268135, 0.18668178, 0.24171077, 0.28419875, 0.34994147, 0.40905768, 0.45602195, 0.49507119, 0.52811289, 0.58155955, 0.62284654", \
            "0.15404916, 0.1684817, 0.22593235, 0.27914956, 0.32081781, 0.38589613, 0.4447034, 0.49159739, 0.53058061, 0.56362478, 0.61697958, 0.65823846");
        }
        fall_constraint ("constraint_13x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 0.84893015, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.00093390402, 0.014818168, 0.044189448, 0.070888405, 0.12568488, 0.17102752, 0.24644278, 0.31926432, 0.38030211, 0.4783653, 0.5544019, 0.61342848", \
            "-0.0077519383, 0.0065014648, 0.035361669, 0.061410305, 0.11503995, 0.1595843, 0.23375702, 0.30534807, 0.36566666, 0.46325216, 0.5392987, 0.59850306", \
            "-0.040256889, -0.024648318, 0.0063106127, 0.030381614, 0.078493382, 0.11783345, 0.18385848, 0.24820282, 0.30262545, 0.39169406, 0.46252906, 0.51854599", \
            "-0.074513379, -0.059012454, -0.027475228, -0.0029635629, 0.042912425, 0.079750425, 0.14045753, 0.19902088, 0.24872792, 0.33063186, 0.3961101, 0.44809682", \
            "-0.10741091, -0.092252114, -0.060811293, -0.035797752, 0.009389452, 0.045236417, 0.10408462, 0.16038366, 0.20741841, 0.28374245, 0.34444286, 0.39280246", \
            "-0.13836739, -0.12357117, -0.092656605, -0.0675671, -0.022387494, 0.012578302, 0.07006295, 0.12520223, 0.17135999, 0.24547748, 0.30314676, 0.34832837", \
            "-0.16769198, -0.15328731, -0.12321359, -0.09833691, -0.053161342, -0.018658805, 0.0379039, 0.092152466, 0.13779456, 0.2111194, 0.26762146, 0.31091644", \
            "-0.2315212, -0.2181532, -0.19048009, -0.16699069, -0.12294931, -0.089240307, -0.034176886, 0.018534187, 0.063118353, 0.13568959, 0.19173769, 0.23388503", \
            "-0.28921021, -0.27682954, -0.25204493, -0.23067615, -0.18901386, -0.15636003, -0.10250172, -0.050916258, -0.0072065535, 0.064581266, 0.12064283, 0.16249341", \
            "-0.342203, -0.33078442, -0.30913276, -0.29035983, -0.25189234, -0.22053067, -0.16816305, -0.11749657, -0.074602451, -0.0036548222, 0.052362365, 0.094176422", \
            "-0.39177267, -0.381227, -0.3627209, -0.34680934, -0.3119437, -0.28220138, -0.23154547, -0.18185543, -0.13962404, -0.069665281, -0.013827469, 0.028022611", \
            "-0.48472749, -0.47558151, -0.46250708, -0.45228735, -0.42547175, -0.39945245, -0.35251726, -0.30519267, -0.26442338, -0.19643079, -0.14141086, -0.099587803", \
            "-0.57304081, -0.56495574, -0.55574704, -0.55079334, -0.53205746, -0.51026735, -0.4673757, -0.42271243, -0.38344864, -0.31764016, -0.26381348, -0.22241638");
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
          values ("0.44981749, 0.4565712, 0.46931026, 0.49327821, 0.53982735, 0.633379, 0.82373536, 1.2136372", \
            "0.45570899, 0.46247003, 0.4752022, 0.49917287, 0.54572137, 0.63925692, 0.82962979, 1.2195016", \
            "0.47013039, 0.47688739, 0.48962743, 0.51358985, 0.56014742, 0.65368329, 0.84402156, 1.233951", \
            "0.50550748, 0.51227222, 0.52501424, 0.54897592, 0.59552621, 0.68907082, 0.87943799, 1.2693157", \
            "0.58793775, 0.59470319, 0.60744161, 0.63140919, 0.67796608, 0.77149666, 0.96186164, 1.3517239", \
            "0.73382324, 0.74059059, 0.75333499, 0.77730916, 0.82386371, 0.91739235, 1.1077669, 1.4976718", \
            "0.96077744, 0.96756288, 0.98031964, 1.0043019, 1.050855, 1.1443986, 1.3347262, 1.7245939", \
            "1.2905796, 1.2974283, 1.3102653, 1.3343018, 1.3808712, 1.4744087, 1.6648316, 2.0547205");
        }
        cell_fall ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.47981956, 0.4850358, 0.49436127, 0.51046158, 0.53829726, 0.58890744, 0.68769545, 0.88884008", \
            "0.48570678, 0.49091564, 0.50023766, 0.51633002, 0.54416095, 0.59476613, 0.69354418, 0.89469791", \
            "0.50003428, 0.50523334, 0.51456359, 0.53063969, 0.55846309, 0.60905947, 0.70784519, 0.90898734", \
            "0.53503055, 0.54024633, 0.54955186, 0.56563387, 0.59344297, 0.64403789, 0.74281438, 0.94394999", \
            "0.61577781, 0.6209862, 0.6303073, 0.6463857, 0.67420983, 0.72479668, 0.82357799, 1.0247146", \
            "0.75715305, 0.76237411, 0.7716986, 0.78778951, 0.81562119, 0.86622636, 0.96501034, 1.166143", \
            "0.97433843, 0.97954048, 0.9888884, 1.0049902, 1.0328269, 1.0834345, 1.1822125, 1.3833505", \
            "1.2745073, 1.2797414, 1.2890913, 1.305205, 1.3330645, 1.383682, 1.4824645, 1.6836037");
        }
        rise_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.037810216, 0.044398625, 0.058047587, 0.086851789, 0.14821082, 0.277601, 0.54546373, 1.0975383", \
            "0.037824099, 0.044393582, 0.058058255, 0.086864651, 0.1482965, 0.27760463, 0.54572949, 1.0978361", \
            "0.037827926, 0.044403232, 0.058060053, 0.086856821, 0.14826302, 0.27766768, 0.54562899, 1.0975568", \
            "0.037857657, 0.044422563, 0.058064361, 0.086854494, 0.14830043, 0.27766732, 0.54573779, 1.0976513", \
            "0.037847363, 0.044414229, 0.058077658, 0.086860319, 0.14828193, 0.27758458, 0.54554906, 1.0973969", \
            "0.037900895, 0.044467225, 0.058112018, 0.086903151, 0.1482913, 0.27770859, 0.54574575, 1.0978764", \
            "0.038091195, 0.044622657, 0.058237642, 0.086942009, 0.1483466, 0.27762244, 0.54569187, 1.0974881", \
            "0.038724617, 0.045244501, 0.05873037, 0.087293398, 0.14845277, 0.27771418, 0.54550885, 1.0976794");
        }
        fall_transition ("delay_8x8") {
          index_1 ("0.01, 0.024297811, 0.05903836, 0.14345029, 0.3485528, 0.84690699, 2.0577986, 5");
          index_2 ("0.0005, 0.0010283434, 0.0021149802, 0.0043498516, 0.0089462821, 0.0183997, 0.037842418, 0.07783");
          values ("0.027585085, 0.031409853, 0.038781529, 0.053029676, 0.081650476, 0.14140966, 0.2688296, 0.5366704", \
            "0.027581814, 0.031403473, 0.038783782, 0.053040632, 0.08165127, 0.14140725, 0.2688781, 0.53668061", \
            "0.027586627, 0.031409123, 0.03878962, 0.053049583, 0.081641828, 0.14140806, 0.26885947, 0.53666249", \
            "0.027578114, 0.031414951, 0.038790381, 0.053066571, 0.081647134, 0.14139849, 0.26885632, 0.53665924", \
            "0.027571055, 0.031413721, 0.038789474, 0.053056321, 0.081643582, 0.14139071, 0.26884488, 0.53667102", \
            "0.027578707, 0.031424402, 0.03880115, 0.053074672, 0.081650107, 0.14140711, 0.26884493, 0.53671384", \
            "0.027630616, 0.031460969, 0.038823163, 0.05307894, 0.081650208, 0.14142101, 0.26884615, 0.53669065", \
            "0.027690784, 0.031513773, 0.038877277, 0.053144751, 0.081702408, 0.14143801, 0.26888577, 0.53671639");
        }
      }
    }
  }
}

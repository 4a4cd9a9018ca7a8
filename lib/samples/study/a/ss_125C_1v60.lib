/* Study sample of method a at ss_125C_1v60 (library ulholdcontour_a_ss_125C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_a_ss_125C_1v60") {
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
  lu_table_template ("constraint_11x11") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
  }
  lu_table_template ("constraint_11x12") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
  }
  lu_table_template ("constraint_11x8") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8");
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
        rise_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 5");
          values ("0.0894, 0.0745, 0.0303, -0.028238206, -0.0663, -0.12410766, -0.15889891, -0.1942", \
            "0.1048, 0.0899, 0.0459, -0.012938206, -0.0512, -0.10930766, -0.14419891, -0.1797", \
            "0.1702, 0.1554, 0.1118, 0.051761794, 0.0122, -0.048107663, -0.084398911, -0.1216", \
            "0.23132534, 0.21652534, 0.17102534, 0.11038714, 0.070525344, 0.0093910736, -0.027700175, -0.066301264", \
            "0.28029771, 0.26549771, 0.21769771, 0.155725, 0.11566321, 0.054728935, 0.0177, -0.021101089", \
            "0.3584, 0.3433, 0.2919, 0.22682729, 0.1858, 0.12426573, 0.087136794, 0.0488", \
            "0.42950749, 0.41430749, 0.36000749, 0.29173478, 0.24930749, 0.18637321, 0.14904428, 0.11060749", \
            "0.48571506, 0.47041506, 0.41451506, 0.34374235, 0.30001506, 0.23580238, 0.19777344, 0.15913665", \
            "0.5694515, 0.5540515, 0.4966515, 0.4227, 0.37717271, 0.31046003, 0.2711, 0.23146321", \
            "0.62757679, 0.61227679, 0.55427679, 0.47882529, 0.432298, 0.3638, 0.32353997, 0.28260318", \
            "0.6684, 0.6531, 0.5952, 0.5189485, 0.4719, 0.402502, 0.36142729, 0.3195");
        }
        fall_constraint ("constraint_11x12") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.1731, 0.155, 0.11994024, 0.0894, 0.02657457, -0.024309739, -0.1069, -0.18413269, -0.24691159, -0.34507259, -0.4198207, -0.4794", \
            "0.1891, 0.171, 0.13594024, 0.1051, 0.04247457, -0.0081097389, -0.0902, -0.16733269, -0.23021159, -0.32847259, -0.4034207, -0.4631", \
            "0.2746, 0.2566, 0.22174024, 0.1903, 0.12717457, 0.076790261, -0.0042, -0.080532692, -0.14341159, -0.24247259, -0.3178207, -0.3776", \
            "0.47691214, 0.45961214, 0.424775, 0.39233476, 0.32590933, 0.2732, 0.18940974, 0.11177705, 0.048098146, -0.05265, -0.1300981, -0.19167741", \
            "0.6604, 0.6435, 0.60706286, 0.5731, 0.50447457, 0.45016524, 0.364, 0.28436731, 0.21938841, 0.11654026, 0.037392158, -0.026", \
            "0.8470375, 0.8306375, 0.79330036, 0.7582375, 0.68831207, 0.63290274, 0.5452375, 0.46412392, 0.39794502, 0.29329687, 0.21264877, 0.14785661", \
            "1.0118764, 0.99577637, 0.95833923, 0.92257637, 0.85173184, 0.79572251, 0.70715727, 0.6250437, 0.55795001, 0.45200186, 0.3701125, 0.30422034", \
            "1.1617164, 1.1458164, 1.1085792, 1.0724164, 1.0010719, 0.94476254, 0.8555973, 0.77289238, 0.70519869, 0.59805055, 0.51516119, 0.44846903", \
            "1.3002758, 1.2845758, 1.247475, 1.2113121, 1.1396676, 1.08315, 0.99358476, 0.91057985, 0.84247749, 0.734475, 0.65088564, 0.58343474", \
            "1.5521664, 1.5365664, 1.5000656, 1.4642028, 1.39265, 1.3360324, 1.2463671, 1.1630622, 1.0945375, 0.98553501, 0.90087499, 0.83242409", \
            "1.7791, 1.7636, 1.7273992, 1.6921, 1.6210472, 1.5648379, 1.4754, 1.3921951, 1.3236704, 1.2142902, 1.1291302, 1.0601");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 5");
          values ("-0.0756, -0.0613, -0.0178, 0.039364071, 0.0762, 0.13109705, 0.16342559, 0.1948", \
            "-0.0909, -0.0767, -0.0334, 0.024064071, 0.0612, 0.11639705, 0.14872559, 0.1803", \
            "-0.1557, -0.1418, -0.099, -0.040035929, -0.0016, 0.055797054, 0.089525588, 0.1227", \
            "-0.21377098, -0.20007098, -0.15627098, -0.097306912, -0.058770983, -0.00084712096, 0.033581413, 0.068055825", \
            "-0.25919131, -0.24579131, -0.20089131, -0.141225, -0.10278907, -0.045065209, -0.010925, 0.023449412", \
            "-0.33, -0.3172, -0.271, -0.20963369, -0.1705, -0.11277614, -0.078835929, -0.0451", \
            "-0.39554103, -0.38264103, -0.33494103, -0.27137472, -0.23134103, -0.17291717, -0.13897696, -0.10564103", \
            "-0.44903233, -0.43543233, -0.38593233, -0.32046602, -0.27963233, -0.22034431, -0.1862041, -0.15286817", \
            "-0.52784085, -0.51324085, -0.46184085, -0.393975, -0.35204131, -0.29125329, -0.2564, -0.22266407", \
            "-0.57943952, -0.56443952, -0.51353952, -0.44517367, -0.40273997, -0.341175, -0.30572171, -0.27148578", \
            "-0.6133, -0.5982, -0.5483, -0.48073415, -0.4385, -0.37663503, -0.34095869, -0.3063");
        }
        fall_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.1273, -0.111, -0.0488, 0.014068752, 0.065630235, 0.1489, 0.22565129, 0.28780436, 0.384699, 0.45844084, 0.5171", \
            "-0.1433, -0.1271, -0.0645, -0.0020312478, 0.049130235, 0.1319, 0.20875129, 0.27100436, 0.368099, 0.44204084, 0.5008", \
            "-0.2288, -0.2127, -0.1493, -0.086631248, -0.036169765, 0.0453, 0.12175129, 0.18420436, 0.282299, 0.35684084, 0.4158", \
            "-0.43061214, -0.41461214, -0.34871214, -0.28254339, -0.23015, -0.14678024, -0.069528948, -0.0062758735, 0.0939, 0.17074184, 0.231801", \
            "-0.6082, -0.5919, -0.524, -0.45593125, -0.40223786, -0.317, -0.23824871, -0.17399564, -0.072119765, 0.0063220771, 0.0691", \
            "-0.78793463, -0.77173463, -0.70203463, -0.63306588, -0.57837249, -0.49193463, -0.41193549, -0.34668242, -0.24350654, -0.1637647, -0.099786779", \
            "-0.94692462, -0.93082462, -0.86012462, -0.7904571, -0.73536371, -0.64812585, -0.56732671, -0.50142048, -0.3971446, -0.316525, -0.25164708", \
            "-1.091186, -1.075086, -1.003986, -0.93411848, -0.87882509, -0.79108723, -0.70994131, -0.64343508, -0.5384592, -0.4571396, -0.39166168", \
            "-1.2241905, -1.2081905, -1.1369905, -1.067223, -1.0118, -0.92396214, -0.84251622, -0.77585677, -0.6702, -0.5884804, -0.52248024", \
            "-1.4652136, -1.4493136, -1.3786136, -1.3092, -1.254177, -1.1665391, -1.0851932, -1.018325, -0.91226823, -0.82997952, -0.76337936", \
            "-1.6819, -1.6661, -1.5962, -1.5275864, -1.4730095, -1.386, -1.3050541, -1.2383859, -1.1323379, -1.0499491, -0.9833");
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

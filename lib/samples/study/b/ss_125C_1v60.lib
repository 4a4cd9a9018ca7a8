/* Study sample of method b at ss_125C_1v60 (library ulholdcontour_b_ss_125C_1v60), written by make study-samples (ulholdcontour.samples): each cell group names the run that made it. Do not edit by hand. */
library ("ulholdcontour_b_ss_125C_1v60") {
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
        rise_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.13544694, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.14259757, 0.12469354, 0.090475034, 0.066551388, 0.028863899, 0.0022658518, -0.037317401, -0.09865541, -0.13879904, -0.16764371, -0.18581205", \
            "0.15790648, 0.14000244, 0.10599945, 0.0821983, 0.044408907, 0.017681541, -0.022104353, -0.083751905, -0.12405718, -0.15301557, -0.17125677", \
            "0.22343431, 0.20547226, 0.17146927, 0.14806487, 0.11022548, 0.083067098, 0.04223698, -0.021598359, -0.06355977, -0.093826768, -0.11291914", \
            "0.28868718, 0.27106297, 0.23587949, 0.21091199, 0.17166613, 0.14384219, 0.102237, 0.037102349, -0.006003968, -0.03734212, -0.057264578", \
            "0.34204014, 0.3245916, 0.28840824, 0.2618906, 0.2206555, 0.19200415, 0.14976267, 0.08405485, 0.040437174, 0.0086443504, -0.011685373", \
            "0.42867052, 0.4114508, 0.37391966, 0.34466776, 0.2992372, 0.26854408, 0.22410357, 0.15641843, 0.11185674, 0.079348687, 0.058785203", \
            "0.50990408, 0.4927643, 0.45405454, 0.42257289, 0.37299091, 0.33993508, 0.29286284, 0.22220544, 0.17602703, 0.14235227, 0.12130172", \
            "0.57624263, 0.55902291, 0.51942799, 0.48627157, 0.43350142, 0.39838996, 0.34886092, 0.27524829, 0.22741596, 0.19240791, 0.170559", \
            "0.67957508, 0.6621707, 0.62124872, 0.58591401, 0.52812178, 0.4897473, 0.43623433, 0.35728, 0.30622027, 0.26847755, 0.2446577", \
            "0.75661851, 0.73893468, 0.69710263, 0.66030986, 0.59883672, 0.55770983, 0.501098, 0.41795785, 0.3641264, 0.323835, 0.29774329", \
            "0.81551182, 0.79754552, 0.75499109, 0.71716933, 0.65280939, 0.60942603, 0.55022371, 0.46364489, 0.40769245, 0.36511306, 0.33676957");
        }
        fall_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("0.20973345, 0.1912485, 0.11727849, 0.05106289, -0.0015178637, -0.086220405, -0.16536763, -0.2296922, -0.33003384, -0.40608543, -0.46625935", \
            "0.22576095, 0.207226, 0.13304968, 0.0668914, 0.014537093, -0.069620121, -0.14859925, -0.21299137, -0.31351316, -0.38973338, -0.45000309", \
            "0.31123085, 0.29274841, 0.21846911, 0.15187461, 0.099474539, 0.016199294, -0.061973035, -0.12625379, -0.22737458, -0.30409001, -0.3646063", \
            "0.51273838, 0.49479013, 0.42096779, 0.35171802, 0.29719226, 0.21095678, 0.13129681, 0.066128357, -0.036759038, -0.11548316, -0.17796711", \
            "0.69639872, 0.67923716, 0.60343413, 0.531901, 0.47562386, 0.38693243, 0.30522654, 0.23863496, 0.13372501, 0.053160638, -0.010993839", \
            "0.88481607, 0.86815327, 0.79135425, 0.71826397, 0.66086918, 0.57069894, 0.48735411, 0.41952361, 0.3126772, 0.23054102, 0.16490788", \
            "1.0508813, 1.0344599, 0.95764308, 0.88365858, 0.82564989, 0.73446928, 0.65014693, 0.5814071, 0.47306892, 0.38965741, 0.32292307", \
            "1.2016258, 1.1852678, 1.1089453, 1.0346166, 0.97631543, 0.88443043, 0.79951411, 0.73012999, 0.62063191, 0.5362655, 0.46864542", \
            "1.340585, 1.3243924, 1.2488086, 1.1745863, 1.1161925, 1.0239171, 0.93864058, 0.86881172, 0.75840962, 0.67326772, 0.60497242", \
            "1.592189, 1.5760478, 1.5024058, 1.4293379, 1.3712846, 1.2790993, 1.1935124, 1.1232406, 1.0117165, 0.92548359, 0.85621335", \
            "1.8170103, 1.8009208, 1.7293296, 1.6584274, 1.6014443, 1.5100669, 1.4246062, 1.3543153, 1.2422893, 1.1555358, 1.0856549");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_11x8") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 2.0430284, 3.0286856, 5");
          values ("-0.068400318, -0.054548077, -0.010885545, 0.045631733, 0.081905518, 0.13570524, 0.16715775, 0.19764854", \
            "-0.083719521, -0.069934054, -0.026436506, 0.030433267, 0.066924829, 0.12099149, 0.15253067, 0.18315403", \
            "-0.14842338, -0.13491887, -0.091789489, -0.033453153, 0.0043725201, 0.060592713, 0.093513194, 0.1257158", \
            "-0.20529849, -0.19198006, -0.14821204, -0.090106297, -0.052371926, 0.0042243086, 0.03771581, 0.071128265", \
            "-0.24968269, -0.23651548, -0.19192862, -0.13352785, -0.095846304, -0.039716215, -0.0064967339, 0.026759032", \
            "-0.31801322, -0.30543193, -0.26021895, -0.20070991, -0.1627698, -0.10689642, -0.074148939, -0.041602785", \
            "-0.38064826, -0.36806696, -0.32193614, -0.26115482, -0.22266937, -0.16651527, -0.13390506, -0.10193828", \
            "-0.43113756, -0.41805167, -0.37087346, -0.3089254, -0.26992904, -0.21332131, -0.18066223, -0.14888971", \
            "-0.50428061, -0.49043501, -0.44285428, -0.37995048, -0.3404302, -0.28306476, -0.25007895, -0.21828579", \
            "-0.55065233, -0.53665637, -0.49079566, -0.42872942, -0.38941415, -0.3318906, -0.2986785, -0.26658152", \
            "-0.57975418, -0.56565649, -0.52217378, -0.46205309, -0.42339548, -0.36626333, -0.33311933, -0.30088011");
        }
        fall_constraint ("constraint_11x11") {
          index_1 ("0.01, 0.04728708, 0.2236068, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 2.535857, 3.0286856, 4.0143428, 5");
          index_2 ("0.01, 0.04728708, 0.2236068, 0.43204791, 0.64048903, 1.0573713, 1.5501999, 2.0430284, 3.0286856, 4.0143428, 5");
          values ("-0.04893527, -0.035172642, 0.022229171, 0.08189252, 0.13005711, 0.20703011, 0.27795171, 0.33566673, 0.42629262, 0.49542243, 0.55018607", \
            "-0.06480439, -0.050877421, 0.0062987304, 0.064978747, 0.11279827, 0.18978877, 0.26089567, 0.31882399, 0.40973478, 0.47900692, 0.5339662", \
            "-0.15034341, -0.13606407, -0.076899807, -0.019591875, 0.02694529, 0.10287104, 0.17421381, 0.23257181, 0.32417975, 0.39372823, 0.44852801", \
            "-0.33736835, -0.32334338, -0.26439526, -0.20636156, -0.15972503, -0.084194314, -0.013202001, 0.045456455, 0.13868691, 0.21007196, 0.26667916", \
            "-0.48754966, -0.47423693, -0.41945299, -0.36294791, -0.31727566, -0.24248401, -0.17221012, -0.11389332, -0.020741449, 0.051300513, 0.10881095", \
            "-0.6354059, -0.62310789, -0.57464346, -0.52166892, -0.4773779, -0.40391675, -0.33429947, -0.27645999, -0.18369409, -0.11146181, -0.053460307", \
            "-0.76208626, -0.75104942, -0.71014221, -0.66155687, -0.61929643, -0.54780507, -0.47905058, -0.42170303, -0.32948702, -0.25743776, -0.19933398", \
            "-0.87349424, -0.86376153, -0.83166736, -0.78810795, -0.74820574, -0.67905395, -0.61154558, -0.5548761, -0.4633343, -0.39163018, -0.33366529", \
            "-0.97364002, -0.96522336, -0.94266429, -0.90442687, -0.86715034, -0.80059083, -0.73465698, -0.67877793, -0.58813854, -0.51693552, -0.45923682", \
            "-1.1521905, -1.1457952, -1.1413639, -1.1147158, -1.0827931, -1.0217176, -0.95944999, -0.90561483, -0.81723643, -0.74735721, -0.69058152", \
            "-1.3127261, -1.3077794, -1.3178349, -1.3031277, -1.276798, -1.2213821, -1.1628616, -1.111292, -1.0257342, -0.95757227, -0.90213134");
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

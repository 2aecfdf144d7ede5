/* written by unwound-rc characterise: sg13g2_dfrbp_2 at typ_1p20V_25C */
cell (sg13g2_dfrbp_2) {
  area : 54.432;
  pin (Q) {
    direction : output;
    function : "IQ";
    max_capacitance : 0.6;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : rising_edge;
      cell_rise (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.2203408, 0.2276668, 0.2327108, 0.2452241, 0.2744224, 0.316341, 0.3867239, 0.5052376, 0.7031542, 1.033305", \
          "0.2537602, 0.2610781, 0.2661199, 0.2786316, 0.3078281, 0.3497443, 0.420129, 0.5386459, 0.7365708, 1.066745", \
          "0.2805011, 0.2878155, 0.2928624, 0.3053789, 0.3345755, 0.3764887, 0.4468782, 0.56538, 0.7633119, 1.093483", \
          "0.3204651, 0.3277638, 0.3328112, 0.3453252, 0.374511, 0.4164163, 0.4868001, 0.6052967, 0.8032321, 1.133389", \
          "0.3772527, 0.3845759, 0.3896446, 0.4021676, 0.4313447, 0.4732397, 0.5436087, 0.6621093, 0.8600289, 1.190197", \
          "0.4207159, 0.4280376, 0.4331097, 0.445625, 0.47478, 0.5166623, 0.5870279, 0.7055265, 0.9034345, 1.23357", \
          "0.4572997, 0.4645893, 0.4696428, 0.4821273, 0.5112458, 0.5531054, 0.6234573, 0.7419368, 0.9398778, 1.270005", \
          "0.5184618, 0.5256058, 0.5305605, 0.5429235, 0.5719241, 0.6137203, 0.6840354, 0.8025007, 1.000402, 1.330534", \
          "0.5696715, 0.5766024, 0.5813962, 0.5935772, 0.6224154, 0.6641252, 0.7343844, 0.8528222, 1.050701, 1.380835" \
        );
      }
      rise_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02054283, 0.03146679, 0.04031074, 0.0595435, 0.1030105, 0.1645809, 0.2673189, 0.4397728, 0.7274261, 1.207028", \
          "0.02054915, 0.03147469, 0.04031555, 0.05954656, 0.1030117, 0.1645842, 0.2673189, 0.439773, 0.727442, 1.207026", \
          "0.02055486, 0.0314785, 0.04031792, 0.05954735, 0.1030121, 0.1645844, 0.2673247, 0.4397708, 0.7274366, 1.20702", \
          "0.02057662, 0.03150283, 0.04033493, 0.05955547, 0.1030154, 0.1645845, 0.2673255, 0.4397692, 0.7274417, 1.207004", \
          "0.02060156, 0.03152166, 0.04034772, 0.05956327, 0.1030189, 0.1645854, 0.2673199, 0.4397678, 0.7274299, 1.207006", \
          "0.02063322, 0.03155375, 0.04037249, 0.05957901, 0.1030245, 0.1645846, 0.2673268, 0.4397704, 0.7274155, 1.20701", \
          "0.02068446, 0.03161491, 0.04042245, 0.05960747, 0.1030343, 0.1645922, 0.2673271, 0.4397681, 0.7274366, 1.206996", \
          "0.02085158, 0.03182771, 0.04059863, 0.05970569, 0.1030713, 0.1646044, 0.2673288, 0.439775, 0.7274437, 1.207023", \
          "0.02109628, 0.03214913, 0.04086692, 0.05985471, 0.1031246, 0.1646293, 0.2673455, 0.4397843, 0.7274305, 1.207011" \
        );
      }
      cell_fall (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1872046, 0.1947829, 0.200862, 0.2133111, 0.2383348, 0.2723959, 0.3288024, 0.4233689, 0.5810556, 0.8439475", \
          "0.2206912, 0.2282707, 0.2343502, 0.2467988, 0.2718242, 0.3058863, 0.3622853, 0.4568606, 0.6145357, 0.8774374", \
          "0.2471812, 0.25476, 0.2608391, 0.2732893, 0.2983153, 0.3323797, 0.3887754, 0.4833543, 0.6410568, 0.903907", \
          "0.2857548, 0.2933314, 0.2994097, 0.3118602, 0.3368887, 0.3709529, 0.42736, 0.5219277, 0.6796185, 0.9425422", \
          "0.3389288, 0.346499, 0.3525755, 0.3650263, 0.3900564, 0.4241196, 0.4805303, 0.5750712, 0.7327594, 0.9956676", \
          "0.3776286, 0.3851912, 0.3912664, 0.4037159, 0.4287481, 0.4628114, 0.5192174, 0.6137874, 0.7714957, 1.034353", \
          "0.4088183, 0.4163755, 0.4224499, 0.4349003, 0.4599316, 0.4939988, 0.5504098, 0.6449622, 0.8026475, 1.065521", \
          "0.4585821, 0.4661339, 0.4722077, 0.484659, 0.5096908, 0.5437601, 0.6001711, 0.6947367, 0.8524367, 1.115316", \
          "0.4985567, 0.5061059, 0.5121805, 0.5246312, 0.5496614, 0.5837303, 0.6401361, 0.7347038, 0.8924078, 1.15528" \
        );
      }
      fall_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.0170178, 0.02574677, 0.03318751, 0.04825919, 0.08029178, 0.1255445, 0.2015803, 0.3296125, 0.5432831, 0.899518", \
          "0.01701452, 0.02574354, 0.0331851, 0.04825681, 0.0802907, 0.1255432, 0.2015828, 0.3296025, 0.5432902, 0.8995215", \
          "0.01701409, 0.0257433, 0.03318479, 0.0482562, 0.08028951, 0.1255426, 0.2015816, 0.3296141, 0.5433068, 0.8995493", \
          "0.01701454, 0.02574379, 0.0331839, 0.04825566, 0.08029061, 0.125545, 0.2015715, 0.3296158, 0.543282, 0.8995429", \
          "0.01702035, 0.02574961, 0.03318973, 0.04826137, 0.08029154, 0.1255527, 0.2015682, 0.3295948, 0.5432842, 0.8995431", \
          "0.01702364, 0.02575164, 0.03319134, 0.04826275, 0.08029529, 0.1255517, 0.2015794, 0.329592, 0.5432412, 0.8994757", \
          "0.01702391, 0.02575037, 0.03319026, 0.04826093, 0.08029242, 0.125549, 0.2015759, 0.3296098, 0.5432788, 0.899453", \
          "0.01701144, 0.02573464, 0.03317597, 0.04825345, 0.08028864, 0.1255457, 0.2015838, 0.3295833, 0.5433076, 0.8994954", \
          "0.01698769, 0.02571026, 0.033154, 0.04823655, 0.0802811, 0.1255481, 0.2015825, 0.3296063, 0.5433071, 0.8995473" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : positive_unate;
      timing_type : clear;
      cell_fall (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.2857108, 0.2904507, 0.2945909, 0.3054305, 0.3294096, 0.3629957, 0.4190963, 0.5134574, 0.6709891, 0.9338158", \
          "0.3189012, 0.3236405, 0.3277799, 0.3386186, 0.3625974, 0.39618, 0.452282, 0.5466451, 0.7041787, 0.9669962", \
          "0.3478103, 0.3525492, 0.3566885, 0.3675275, 0.3915067, 0.4250888, 0.481193, 0.5755536, 0.7330948, 0.9959119", \
          "0.3909482, 0.3956866, 0.3998266, 0.4112876, 0.4363589, 0.4704856, 0.5269937, 0.6216732, 0.7794748, 1.042548", \
          "0.4768841, 0.484322, 0.4904148, 0.5028897, 0.5279718, 0.5621225, 0.6186554, 0.7133701, 0.871255, 1.134351", \
          "0.5460808, 0.5534851, 0.5595632, 0.5720293, 0.5971141, 0.6312798, 0.6878408, 0.7826, 0.9405103, 1.203654", \
          "0.6031123, 0.6104828, 0.6165424, 0.6289971, 0.6540831, 0.6882594, 0.7448369, 0.8396262, 0.9975725, 1.260764", \
          "0.6959014, 0.7032029, 0.7092286, 0.7216578, 0.7467399, 0.7809257, 0.8375389, 0.9323693, 1.090419, 1.353677", \
          "0.7715051, 0.7787443, 0.7847387, 0.7971434, 0.8222143, 0.8564085, 0.9130432, 1.007914, 1.166009, 1.429355" \
        );
      }
      fall_transition (delay_template_9x10) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02011272, 0.02930371, 0.03603231, 0.05007955, 0.08131098, 0.1261564, 0.2019049, 0.3297347, 0.543331, 0.8995721", \
          "0.02011256, 0.02930292, 0.03603277, 0.050079, 0.08130717, 0.1261535, 0.2019074, 0.3297565, 0.5433306, 0.8995734", \
          "0.02011334, 0.02930402, 0.03603281, 0.05007992, 0.08131111, 0.1261535, 0.2019041, 0.3297558, 0.5433474, 0.8995718", \
          "0.02011578, 0.02930656, 0.03603551, 0.05008047, 0.08130953, 0.1261568, 0.2019026, 0.329757, 0.5433313, 0.8995658", \
          "0.02012711, 0.02931774, 0.03604499, 0.05008845, 0.08131122, 0.1261506, 0.2018948, 0.329756, 0.5433457, 0.8995614", \
          "0.02014439, 0.02933634, 0.03606075, 0.05009831, 0.08132108, 0.1261599, 0.2019063, 0.3297357, 0.5433132, 0.8995269", \
          "0.02015797, 0.02935204, 0.03607432, 0.05010843, 0.08132518, 0.1261613, 0.2019096, 0.3297333, 0.5433058, 0.8995143", \
          "0.02018519, 0.02937957, 0.03609809, 0.05012609, 0.08133601, 0.1261694, 0.2019042, 0.3297582, 0.5433287, 0.899532", \
          "0.0202079, 0.02940548, 0.03611988, 0.05014009, 0.0813441, 0.1261735, 0.2019139, 0.3297588, 0.5433492, 0.8995433" \
        );
      }
    }
  }
  pin (Q_N) {
    direction : output;
    function : "IQN";
    max_capacitance : 0.6;
    timing () {
      related_pin : "CLK";
      timing_sense : non_unate;
      timing_type : rising_edge;
      cell_rise (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1241947, 0.1338657, 0.1416195, 0.1546455, 0.1764476, 0.2135347, 0.2586398, 0.3305015, 0.4497954, 0.6482007, 0.978641", \
          "0.1576969, 0.1673638, 0.1751149, 0.1881384, 0.2099359, 0.2470138, 0.2921137, 0.3639695, 0.4832683, 0.6816757, 1.012118", \
          "0.1841843, 0.1938518, 0.2016039, 0.2146282, 0.2364241, 0.2734959, 0.3185902, 0.3904417, 0.5097413, 0.7081665, 1.038606", \
          "0.2227386, 0.2324107, 0.2401664, 0.2531959, 0.2749935, 0.3120538, 0.3571438, 0.428986, 0.5482904, 0.7467087, 1.077185", \
          "0.2519123, 0.261587, 0.2693465, 0.2823818, 0.3041828, 0.3412549, 0.3863481, 0.4581785, 0.5774863, 0.7759052, 1.106373", \
          "0.2758817, 0.2855541, 0.2933134, 0.3063511, 0.3281547, 0.3652313, 0.4103278, 0.4821819, 0.601459, 0.7998881, 1.130368", \
          "0.314602, 0.3242561, 0.3320068, 0.3450386, 0.36684, 0.4039228, 0.4490273, 0.5208702, 0.6401827, 0.8385813, 1.169029", \
          "0.3458505, 0.3554781, 0.3632127, 0.3762278, 0.3980183, 0.4350979, 0.4802061, 0.5520596, 0.6713571, 0.8697938, 1.200222", \
          "0.3957684, 0.4053528, 0.4130537, 0.4260199, 0.4477614, 0.4848109, 0.5299184, 0.6017761, 0.7210655, 0.9195117, 1.249966", \
          "0.435851, 0.4454245, 0.4531081, 0.4660381, 0.4877186, 0.52471, 0.569803, 0.6416506, 0.7609429, 0.9593791, 1.289857" \
        );
      }
      rise_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.02329919, 0.03030453, 0.03665532, 0.0485483, 0.07087339, 0.1130731, 0.1713982, 0.2710542, 0.4421398, 0.7295537, 1.209108", \
          "0.02328243, 0.03028603, 0.03663462, 0.0485286, 0.07085622, 0.1130639, 0.1713983, 0.2710412, 0.4421365, 0.7295529, 1.209109", \
          "0.0232796, 0.03028335, 0.03663229, 0.04852532, 0.0708557, 0.1130694, 0.1713988, 0.2710383, 0.4421401, 0.7295704, 1.209125", \
          "0.02329201, 0.03029885, 0.03664744, 0.04854108, 0.0708618, 0.1130687, 0.1714007, 0.2710309, 0.4421411, 0.7295538, 1.209111", \
          "0.02329647, 0.03031304, 0.03666771, 0.04856129, 0.07089189, 0.1130957, 0.1714065, 0.2710343, 0.4421344, 0.7295563, 1.209127", \
          "0.0232862, 0.03031371, 0.03667586, 0.04857575, 0.0709098, 0.1131146, 0.171438, 0.2710321, 0.4421208, 0.7295488, 1.209132", \
          "0.02323532, 0.03028157, 0.03665873, 0.04857532, 0.07092384, 0.1131356, 0.1714595, 0.2710573, 0.442136, 0.7295396, 1.209092", \
          "0.02317612, 0.03022867, 0.03661327, 0.04854213, 0.07090916, 0.1131428, 0.1714739, 0.2710808, 0.4421354, 0.7295595, 1.209117", \
          "0.02312937, 0.03014748, 0.03651625, 0.04843384, 0.07081383, 0.1130968, 0.1714608, 0.2710899, 0.4421296, 0.7295552, 1.209127", \
          "0.02317592, 0.03015368, 0.03648651, 0.04835557, 0.07069592, 0.113001, 0.1714055, 0.2710521, 0.4421217, 0.7295524, 1.209124" \
        );
      }
      cell_fall (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.1433986, 0.1550597, 0.1644053, 0.1797763, 0.204343, 0.2426811, 0.2840709, 0.3447864, 0.4412873, 0.5997074, 0.8629278", \
          "0.1767894, 0.1884547, 0.1978018, 0.2131737, 0.2377451, 0.2760955, 0.3174929, 0.3782127, 0.4747087, 0.6331261, 0.8964136", \
          "0.203558, 0.2152161, 0.2245543, 0.2399116, 0.2644722, 0.3028299, 0.3442376, 0.4049675, 0.5014775, 0.6599061, 0.9231664", \
          "0.2434774, 0.2551343, 0.2644687, 0.2798175, 0.3043851, 0.3427611, 0.3841868, 0.444932, 0.5414534, 0.6998821, 0.9631286", \
          "0.2743762, 0.2860134, 0.2953305, 0.3106555, 0.3351967, 0.3735873, 0.4150359, 0.4758127, 0.5723477, 0.7307893, 0.9940646", \
          "0.3003961, 0.3120198, 0.3213254, 0.3366338, 0.3611608, 0.399555, 0.4410146, 0.5017943, 0.5983496, 0.7568004, 1.020056", \
          "0.3437888, 0.3554251, 0.3647348, 0.3800414, 0.4045669, 0.4429769, 0.4844549, 0.545258, 0.6418181, 0.800254, 1.063517", \
          "0.3800325, 0.3917495, 0.4011057, 0.4164622, 0.4410293, 0.4794796, 0.5209806, 0.5818048, 0.6783856, 0.8368643, 1.100081", \
          "0.4397677, 0.4518181, 0.4613858, 0.4769892, 0.5017782, 0.5403954, 0.5819667, 0.6428425, 0.7394526, 0.8979187, 1.161184", \
          "0.4888449, 0.5013622, 0.5112497, 0.5272484, 0.5524147, 0.5913088, 0.6329868, 0.6939246, 0.7905636, 0.9490455, 1.212349" \
        );
      }
      fall_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.0313549, 0.03899903, 0.04552755, 0.0570358, 0.07676443, 0.1083691, 0.1485033, 0.2171988, 0.3393835, 0.5498406, 0.9050413", \
          "0.03139991, 0.03904283, 0.04557112, 0.05707776, 0.07680054, 0.1083909, 0.1485136, 0.2172039, 0.3393698, 0.549858, 0.9050266", \
          "0.03139169, 0.03904272, 0.04558006, 0.05709704, 0.07682511, 0.1084111, 0.1485228, 0.2171962, 0.3393872, 0.5498123, 0.9049873", \
          "0.03148388, 0.03914787, 0.04570153, 0.05723318, 0.07695254, 0.1084945, 0.1485633, 0.2172145, 0.3393915, 0.5498405, 0.9050062", \
          "0.03151527, 0.03918668, 0.0457409, 0.05727648, 0.0770086, 0.1085584, 0.1486266, 0.2172709, 0.3394227, 0.5498473, 0.9049927", \
          "0.03161998, 0.03928224, 0.04583015, 0.0573576, 0.07707629, 0.1086023, 0.14865, 0.2172796, 0.3394343, 0.5498643, 0.9049992", \
          "0.03209481, 0.03969478, 0.04619863, 0.05766145, 0.07730199, 0.1087443, 0.1487375, 0.2173119, 0.3394404, 0.5498649, 0.9050443", \
          "0.03291129, 0.04041127, 0.04683793, 0.0581844, 0.07768158, 0.108979, 0.1488805, 0.2173896, 0.3394849, 0.5498655, 0.9050329", \
          "0.03524953, 0.04255018, 0.04879026, 0.0598224, 0.07889843, 0.1097361, 0.1493441, 0.2176434, 0.3396043, 0.5499532, 0.9050608", \
          "0.03799367, 0.04520089, 0.0512977, 0.06202297, 0.08060207, 0.1108318, 0.1500246, 0.2180225, 0.3397858, 0.5500374, 0.9050544" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_sense : negative_unate;
      timing_type : preset;
      cell_rise (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.2039946, 0.2166904, 0.2267826, 0.2432302, 0.2694154, 0.3112001, 0.3592044, 0.4326925, 0.552621, 0.7513216, 1.081949", \
          "0.2371843, 0.2498803, 0.2599724, 0.2764191, 0.3026032, 0.3443867, 0.3923902, 0.4658883, 0.5858127, 0.7845139, 1.115146", \
          "0.2660937, 0.2787894, 0.2888816, 0.3053278, 0.3315104, 0.3732917, 0.4212954, 0.494789, 0.6147247, 0.8134245, 1.144061", \
          "0.3234994, 0.3330262, 0.3405911, 0.3532006, 0.3746441, 0.416425, 0.4644332, 0.537936, 0.6578897, 0.8565942, 1.18723", \
          "0.3731345, 0.3826992, 0.3902856, 0.4029148, 0.4240136, 0.4602509, 0.505134, 0.5770616, 0.6965202, 0.895104, 1.225726", \
          "0.4148523, 0.4244638, 0.4320779, 0.4447399, 0.465861, 0.5021001, 0.5469795, 0.6189212, 0.7383939, 0.9370215, 1.267677", \
          "0.4837011, 0.4934073, 0.5010799, 0.513809, 0.5349886, 0.5712678, 0.6161722, 0.6881296, 0.8076042, 1.006279, 1.337019", \
          "0.5403856, 0.5501875, 0.5579175, 0.5707113, 0.5919494, 0.6282674, 0.6731934, 0.7451699, 0.8647013, 1.063381, 1.394144", \
          "0.6325261, 0.6424999, 0.6503381, 0.6632562, 0.6846028, 0.7209876, 0.765939, 0.8379556, 0.9575446, 1.156354, 1.487143", \
          "0.7075637, 0.7176872, 0.7256171, 0.7386438, 0.7600845, 0.7965211, 0.8414904, 0.9135269, 1.033158, 1.232028, 1.562944" \
        );
      }
      rise_transition (delay_template_10x11) {
        index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
        index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
        values ( \
          "0.0353952, 0.0438068, 0.05097894, 0.0636226, 0.08604393, 0.126916, 0.1827693, 0.2793615, 0.4479629, 0.7341739, 1.213443", \
          "0.03539445, 0.04380915, 0.05097995, 0.06362288, 0.08604455, 0.1269171, 0.1827708, 0.2793635, 0.4479627, 0.7341722, 1.213438", \
          "0.03539788, 0.04380899, 0.0509805, 0.0636231, 0.08604673, 0.1269202, 0.1827739, 0.2793636, 0.4479628, 0.7341781, 1.213448", \
          "0.03544302, 0.04384464, 0.05101464, 0.06365036, 0.08606872, 0.126937, 0.1827746, 0.2793701, 0.4479644, 0.7341755, 1.213463", \
          "0.03549159, 0.0438969, 0.05105899, 0.06368631, 0.08609566, 0.1269558, 0.1828015, 0.2793782, 0.4479711, 0.7341715, 1.213437", \
          "0.03556951, 0.04397174, 0.05113293, 0.06375305, 0.08614261, 0.1269609, 0.1827651, 0.2793427, 0.4479538, 0.7341757, 1.213465", \
          "0.03572294, 0.04411878, 0.05127585, 0.06388551, 0.08625538, 0.1270471, 0.18282, 0.2793117, 0.4478768, 0.7340897, 1.213403", \
          "0.0358845, 0.04426685, 0.05141546, 0.06400791, 0.08635566, 0.1271235, 0.1828747, 0.2793546, 0.447853, 0.7340516, 1.213338", \
          "0.03623986, 0.04459104, 0.05171009, 0.06425522, 0.0865405, 0.1272424, 0.1829451, 0.2794071, 0.4479044, 0.7340374, 1.213306", \
          "0.03662779, 0.04493714, 0.05201976, 0.0645085, 0.08671895, 0.1273433, 0.1829982, 0.2794241, 0.4479158, 0.7340734, 1.213283" \
        );
      }
    }
  }
  pin (CLK) {
    direction : input;
    clock : true;
    capacitance : 0.00374905;
    rise_capacitance : 0.003748989;
    fall_capacitance : 0.00374905;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0025632, 0.0026146, 0.0026931, 0.0027561, 0.0028178, 0.0028683, 0.0029188, 0.0029691, 0.0030182, 0.0030686");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0024952, 0.0025473, 0.0026156, 0.0026659, 0.0027172, 0.0027622, 0.0028106, 0.0028633, 0.0029203, 0.0029853");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0027397, 0.0028843, 0.0032804, 0.0039008, 0.0048852, 0.0056421, 0.0058958, 0.0058152, 0.0057348, 0.0056518");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0027046, 0.0028149, 0.0031562, 0.0037116, 0.004645, 0.0053537, 0.0059799, 0.005874, 0.0057838, 0.0056771");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0082275, 0.0078821, 0.0070916, 0.0060034, 0.0043719, 0.0031098, 0.0026024, 0.002597, 0.0025947, 0.0025933");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0084508, 0.0081547, 0.0074721, 0.006513, 0.0049841, 0.0038081, 0.0027473, 0.0027744, 0.0027672, 0.0027643");
      }
    }
  }
  pin (D) {
    direction : input;
    capacitance : 0.001720423;
    rise_capacitance : 0.001720371;
    fall_capacitance : 0.001720423;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0010619, 0.0011038, 0.0011599, 0.0011995, 0.0012369, 0.0012677, 0.0012995, 0.0013334, 0.0013696, 0.0014105");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0011519, 0.0011969, 0.0012347, 0.001257, 0.0012773, 0.001293, 0.0013085, 0.0013238, 0.0013387, 0.0013538");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.001131, 0.0012131, 0.001456, 0.0018613, 0.0025704, 0.0027636, 0.0027206, 0.0026679, 0.0026097, 0.0025427");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0012879, 0.0012958, 0.0013486, 0.001453, 0.0016777, 0.0020797, 0.0023893, 0.0025467, 0.0026869, 0.0026722");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0042508, 0.0040229, 0.0035181, 0.0028109, 0.0016531, 0.0012858, 0.0012707, 0.0012649, 0.0012617, 0.0012598");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0037907, 0.0036661, 0.0034924, 0.00328, 0.0028918, 0.0022488, 0.0017458, 0.0014715, 0.001224, 0.0012081");
      }
    }
  }
  pin (RESET_B) {
    direction : input;
    capacitance : 0.004611803;
    rise_capacitance : 0.004487742;
    fall_capacitance : 0.004611803;
    max_transition : 2.5074;
    receiver_capacitance () {
      receiver_capacitance1_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0033959, 0.0034413, 0.0035043, 0.0035689, 0.0036694, 0.0037959, 0.0039471, 0.0040277, 0.0040563, 0.0040724");
      }
      receiver_capacitance1_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0035861, 0.0036613, 0.0037401, 0.003793, 0.0038457, 0.003891, 0.0039394, 0.0039908, 0.0040445, 0.0041039");
      }
      receiver_capacitance2_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0038621, 0.0042286, 0.0048062, 0.0049859, 0.0051287, 0.005327, 0.0054147, 0.0056413, 0.0056517, 0.0056263");
      }
      receiver_capacitance2_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0036671, 0.0037326, 0.0039848, 0.0044194, 0.0052274, 0.0059243, 0.006269, 0.0062667, 0.0061478, 0.0059885");
      }
      receiver_capacitance3_rise (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0081557, 0.0074924, 0.0064688, 0.0060377, 0.005572, 0.0049579, 0.0044478, 0.0039055, 0.0038173, 0.0038141");
      }
      receiver_capacitance3_fall (receiver_template_10) {
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1, 1.6, 2.5074");
        values ("0.0085935, 0.0083073, 0.0077315, 0.0069446, 0.0055726, 0.0043758, 0.003722, 0.0036047, 0.0036239, 0.003615");
      }
    }
  }
  ff (IQ, IQN) {
    clear : "!RESET_B";
    clocked_on : "CLK";
    next_state : "D";
  }
}

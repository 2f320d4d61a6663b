/* Written by `ustrip characterize --corner tt`. Device models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt, cell netlists from build/extracted/. */
library ("ustrip_tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_14x14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    power_lut_template ("energy_14x14") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    cell ("sky130_fd_sc_hd__clkinv_2") {
        area : 5.004800;
        cell_leakage_power : 0.0041235275;
        leakage_power () {
            when : "!A";
            value : 0.0001159950;
        }
        leakage_power () {
            when : "A";
            value : 0.0081310600;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 3.0000000000;
            direction : "input";
            capacitance : 0.0055160222;
            rise_capacitance : 0.0055160222;
            fall_capacitance : 0.0055159389;
        }
        pin ("Y") {
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 3.0000000000;
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.8550000000;
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0149025000, 0.0160099000, 0.0170866000, 0.0197220000, 0.0222732000, 0.0285666000, 0.0347482000, 0.0502578000, 0.0656839000, 0.1046980000, 0.1436620000, 0.3411020000, 0.8419340000, 2.1121100000", \
                            "0.0172989000, 0.0183938000, 0.0194690000, 0.0221266000, 0.0247133000, 0.0310901000, 0.0373340000, 0.0529344000, 0.0684080000, 0.1074810000, 0.1464770000, 0.3440190000, 0.8446010000, 2.1144600000", \
                            "0.0233633000, 0.0244032000, 0.0254368000, 0.0280337000, 0.0305979000, 0.0369900000, 0.0432762000, 0.0589767000, 0.0745171000, 0.1136850000, 0.1527290000, 0.3503790000, 0.8511420000, 2.1210800000", \
                            "0.0348881000, 0.0364557000, 0.0379248000, 0.0413087000, 0.0443294000, 0.0507789000, 0.0570096000, 0.0727068000, 0.0882917000, 0.1275620000, 0.1666730000, 0.3644650000, 0.8654010000, 2.1355200000", \
                            "0.0445077000, 0.0465718000, 0.0484968000, 0.0529221000, 0.0568517000, 0.0653668000, 0.0725657000, 0.0882655000, 0.1038200000, 0.1431010000, 0.1822450000, 0.3801330000, 0.8811610000, 2.1513600000", \
                            "0.0525765000, 0.0550682000, 0.0573994000, 0.0627443000, 0.0674749000, 0.0776922000, 0.0862767000, 0.1039970000, 0.1194880000, 0.1587280000, 0.1978730000, 0.3958170000, 0.8969040000, 2.1671400000", \
                            "0.0674586000, 0.0707715000, 0.0738664000, 0.0809644000, 0.0872486000, 0.1007590000, 0.1120410000, 0.1351800000, 0.1539010000, 0.1937150000, 0.2328040000, 0.4307550000, 0.9319220000, 2.2022300000", \
                            "0.0798909000, 0.0838915000, 0.0876204000, 0.0962037000, 0.1038080000, 0.1201850000, 0.1338300000, 0.1616800000, 0.1840670000, 0.2288970000, 0.2679040000, 0.4657560000, 0.9669550000, 2.2373000000", \
                            "0.1030520000, 0.1082710000, 0.1131910000, 0.1244380000, 0.1344930000, 0.1561660000, 0.1742700000, 0.2111730000, 0.2406660000, 0.2991160000, 0.3453410000, 0.5438320000, 1.0449500000, 2.3153200000", \
                            "0.1228900000, 0.1290890000, 0.1348510000, 0.1483150000, 0.1603380000, 0.1863510000, 0.2082280000, 0.2528530000, 0.2885190000, 0.3588810000, 0.4141090000, 0.6221350000, 1.1230300000, 2.3933600000", \
                            "0.1611540000, 0.1689490000, 0.1763100000, 0.1934850000, 0.2089310000, 0.2427260000, 0.2713500000, 0.3302410000, 0.3774610000, 0.4706230000, 0.5433100000, 0.7964870000, 1.2970500000, 2.5671000000", \
                            "0.1949270000, 0.2040250000, 0.2126450000, 0.2327260000, 0.2508640000, 0.2907770000, 0.3247620000, 0.3952760000, 0.4522070000, 0.5647660000, 0.6526040000, 0.9559420000, 1.4714200000, 2.7409800000", \
                            "0.2622930000, 0.2735720000, 0.2842740000, 0.3093450000, 0.3321210000, 0.3826060000, 0.4259760000, 0.5169500000, 0.5912370000, 0.7395860000, 0.8559120000, 1.2558700000, 1.8602200000, 3.1283200000", \
                            "0.3238520000, 0.3367860000, 0.3490930000, 0.3780430000, 0.4044150000, 0.4631400000, 0.5138770000, 0.6209800000, 0.7091210000, 0.8866690000, 1.0268200000, 1.5099100000, 2.2317100000, 3.5162900000");
                }
                rise_transition ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0110995000, 0.0124437000, 0.0137881000, 0.0171975000, 0.0206059000, 0.0292467000, 0.0378846000, 0.0597834000, 0.0816786000, 0.1371950000, 0.1927080000, 0.4742430000, 1.1881600000, 2.9985500000", \
                            "0.0111036000, 0.0124475000, 0.0137917000, 0.0172003000, 0.0206089000, 0.0292466000, 0.0378847000, 0.0597835000, 0.0816784000, 0.1371950000, 0.1927080000, 0.4742440000, 1.1881700000, 2.9985600000", \
                            "0.0117823000, 0.0129088000, 0.0140736000, 0.0172102000, 0.0206099000, 0.0292496000, 0.0378874000, 0.0597855000, 0.0816784000, 0.1371950000, 0.1927070000, 0.4742440000, 1.1881700000, 2.9985700000", \
                            "0.0183511000, 0.0193740000, 0.0200816000, 0.0221608000, 0.0245439000, 0.0313984000, 0.0389529000, 0.0597872000, 0.0816814000, 0.1371950000, 0.1927080000, 0.4742440000, 1.1881600000, 2.9985700000", \
                            "0.0240771000, 0.0253380000, 0.0265699000, 0.0294402000, 0.0320943000, 0.0375904000, 0.0438704000, 0.0621707000, 0.0823415000, 0.1371980000, 0.1927090000, 0.4742420000, 1.1881700000, 2.9985600000", \
                            "0.0294368000, 0.0309317000, 0.0322795000, 0.0355504000, 0.0385221000, 0.0451945000, 0.0507668000, 0.0668898000, 0.0853958000, 0.1373870000, 0.1927100000, 0.4742440000, 1.1881700000, 2.9985600000", \
                            "0.0401142000, 0.0419593000, 0.0437415000, 0.0478675000, 0.0515182000, 0.0596627000, 0.0667102000, 0.0818492000, 0.0971795000, 0.1430700000, 0.1942450000, 0.4742450000, 1.1881700000, 2.9985600000", \
                            "0.0493106000, 0.0516632000, 0.0538218000, 0.0588313000, 0.0632026000, 0.0726582000, 0.0807811000, 0.0981880000, 0.1129630000, 0.1535770000, 0.2007510000, 0.4742430000, 1.1881700000, 2.9985600000", \
                            "0.0671092000, 0.0701533000, 0.0731735000, 0.0798278000, 0.0855863000, 0.0981940000, 0.1085750000, 0.1303460000, 0.1483390000, 0.1864960000, 0.2260730000, 0.4762430000, 1.1881700000, 2.9985600000", \
                            "0.0822404000, 0.0860514000, 0.0897506000, 0.0978481000, 0.1049870000, 0.1202420000, 0.1330700000, 0.1589100000, 0.1798120000, 0.2232150000, 0.2601490000, 0.4883030000, 1.1881700000, 2.9985600000", \
                            "0.1113820000, 0.1163840000, 0.1210190000, 0.1318120000, 0.1414300000, 0.1621950000, 0.1792890000, 0.2138540000, 0.2411870000, 0.2957590000, 0.3401420000, 0.5396400000, 1.1894300000, 2.9985600000", \
                            "0.1374900000, 0.1432890000, 0.1487460000, 0.1615780000, 0.1731440000, 0.1982230000, 0.2191210000, 0.2614790000, 0.2947530000, 0.3599610000, 0.4117130000, 0.6109200000, 1.2090700000, 2.9985600000", \
                            "0.1900980000, 0.1971790000, 0.2040350000, 0.2201760000, 0.2348530000, 0.2673580000, 0.2950720000, 0.3518610000, 0.3968570000, 0.4841070000, 0.5514670000, 0.7915120000, 1.3089200000, 2.9985600000", \
                            "0.2391160000, 0.2471680000, 0.2548980000, 0.2733290000, 0.2903360000, 0.3284260000, 0.3612670000, 0.4296310000, 0.4845040000, 0.5914200000, 0.6733780000, 0.9562790000, 1.4554000000, 3.0240700000");
                }
                cell_fall ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0172555000, 0.0183947000, 0.0195106000, 0.0222623000, 0.0249396000, 0.0315508000, 0.0380362000, 0.0542822000, 0.0704278000, 0.1112460000, 0.1520070000, 0.3585770000, 0.8823850000, 2.2107400000", \
                            "0.0187124000, 0.0198768000, 0.0210212000, 0.0238504000, 0.0266006000, 0.0333614000, 0.0399474000, 0.0563336000, 0.0725497000, 0.1134510000, 0.1542510000, 0.3608890000, 0.8845640000, 2.2128500000", \
                            "0.0229909000, 0.0241311000, 0.0252621000, 0.0280885000, 0.0308628000, 0.0377211000, 0.0444094000, 0.0609888000, 0.0773215000, 0.1183690000, 0.1592400000, 0.3660120000, 0.8898170000, 2.2180600000", \
                            "0.0308495000, 0.0325196000, 0.0340987000, 0.0377845000, 0.0411097000, 0.0483666000, 0.0550427000, 0.0717189000, 0.0881630000, 0.1294070000, 0.1703880000, 0.3773620000, 0.9013350000, 2.2297500000", \
                            "0.0363960000, 0.0385330000, 0.0405611000, 0.0452796000, 0.0495381000, 0.0589185000, 0.0669437000, 0.0840763000, 0.1005130000, 0.1418250000, 0.1828720000, 0.3900000000, 0.9140810000, 2.2425700000", \
                            "0.0403858000, 0.0429236000, 0.0453256000, 0.0509151000, 0.0559587000, 0.0670544000, 0.0765488000, 0.0964361000, 0.1130910000, 0.1543700000, 0.1954370000, 0.4026600000, 0.9268180000, 2.2553500000", \
                            "0.0462325000, 0.0495166000, 0.0526202000, 0.0598398000, 0.0663383000, 0.0806387000, 0.0928283000, 0.1183620000, 0.1393350000, 0.1826490000, 0.2236470000, 0.4309040000, 0.9551660000, 2.2837700000", \
                            "0.0496819000, 0.0535900000, 0.0572900000, 0.0658804000, 0.0735849000, 0.0905583000, 0.1050380000, 0.1353060000, 0.1601290000, 0.2105460000, 0.2521530000, 0.4592550000, 0.9835430000, 2.3121900000", \
                            "0.0529151000, 0.0579322000, 0.0627185000, 0.0737447000, 0.0837417000, 0.1056540000, 0.1243210000, 0.1633710000, 0.1953320000, 0.2600840000, 0.3120640000, 0.5226850000, 1.0467900000, 2.3754300000", \
                            "0.0527792000, 0.0587375000, 0.0643039000, 0.0773937000, 0.0892186000, 0.1151490000, 0.1373470000, 0.1837000000, 0.2216580000, 0.2984260000, 0.3599610000, 0.5865640000, 1.1102100000, 2.4387300000", \
                            "0.0465155000, 0.0540407000, 0.0611986000, 0.0777960000, 0.0928351000, 0.1260420000, 0.1545130000, 0.2141960000, 0.2631370000, 0.3621350000, 0.4413420000, 0.7248440000, 1.2518700000, 2.5797700000", \
                            "0.0357805000, 0.0445660000, 0.0529023000, 0.0723622000, 0.0899760000, 0.1289860000, 0.1625270000, 0.2330460000, 0.2910410000, 0.4085060000, 0.5025170000, 0.8382250000, 1.3942900000, 2.7211100000", \
                            "0.0039376800, 0.0148888000, 0.0252908000, 0.0496645000, 0.0718137000, 0.1210110000, 0.1634800000, 0.2532380000, 0.3274170000, 0.4784510000, 0.5996260000, 1.0320000000, 1.7105700000, 3.0365700000", \
                            "-0.0338531000, -0.0212213000, -0.0091983500, 0.0190390000, 0.0447558000, 0.1020150000, 0.1515740000, 0.2567060000, 0.3439350000, 0.5222280000, 0.6657610000, 1.1788000000, 1.9817600000, 3.3534100000");
                }
                fall_transition ("delay_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0102743000, 0.0115695000, 0.0128654000, 0.0161538000, 0.0194446000, 0.0277925000, 0.0361424000, 0.0573187000, 0.0784961000, 0.1322020000, 0.1859110000, 0.4583080000, 1.1490600000, 2.9007000000", \
                            "0.0102712000, 0.0115667000, 0.0128627000, 0.0161517000, 0.0194422000, 0.0277931000, 0.0361423000, 0.0573186000, 0.0784962000, 0.1322030000, 0.1859100000, 0.4583070000, 1.1490600000, 2.9007000000", \
                            "0.0108106000, 0.0119375000, 0.0131026000, 0.0161611000, 0.0194442000, 0.0277902000, 0.0361399000, 0.0573170000, 0.0784960000, 0.1322020000, 0.1859110000, 0.4583060000, 1.1490600000, 2.9007100000", \
                            "0.0166874000, 0.0178255000, 0.0189154000, 0.0213429000, 0.0236517000, 0.0302293000, 0.0374604000, 0.0573761000, 0.0784974000, 0.1322030000, 0.1859110000, 0.4583050000, 1.1490600000, 2.9007000000", \
                            "0.0222695000, 0.0237059000, 0.0250615000, 0.0282006000, 0.0310519000, 0.0373303000, 0.0432382000, 0.0605229000, 0.0796704000, 0.1322050000, 0.1859120000, 0.4583070000, 1.1490600000, 2.9007100000", \
                            "0.0272430000, 0.0289212000, 0.0305141000, 0.0341572000, 0.0374622000, 0.0447842000, 0.0511504000, 0.0663398000, 0.0837147000, 0.1329070000, 0.1859120000, 0.4583070000, 1.1490600000, 2.9007000000", \
                            "0.0369015000, 0.0390366000, 0.0410732000, 0.0457515000, 0.0499525000, 0.0590929000, 0.0669899000, 0.0837577000, 0.0983667000, 0.1410290000, 0.1891200000, 0.4583070000, 1.1490600000, 2.9007100000", \
                            "0.0452684000, 0.0478761000, 0.0502680000, 0.0558756000, 0.0608383000, 0.0716529000, 0.0808400000, 0.1001710000, 0.1164610000, 0.1545880000, 0.1983490000, 0.4583150000, 1.1490600000, 2.9007000000", \
                            "0.0614534000, 0.0649266000, 0.0680224000, 0.0752699000, 0.0817228000, 0.0956795000, 0.1073840000, 0.1319030000, 0.1521060000, 0.1940260000, 0.2308870000, 0.4638260000, 1.1490600000, 2.9007100000", \
                            "0.0756468000, 0.0798138000, 0.0835133000, 0.0921656000, 0.0998557000, 0.1163850000, 0.1304580000, 0.1593780000, 0.1829880000, 0.2315130000, 0.2715310000, 0.4823550000, 1.1490800000, 2.9007000000", \
                            "0.1035080000, 0.1086210000, 0.1134380000, 0.1245590000, 0.1344810000, 0.1560410000, 0.1741970000, 0.2116420000, 0.2419940000, 0.3033600000, 0.3531070000, 0.5502520000, 1.1557700000, 2.9007000000", \
                            "0.1285440000, 0.1345180000, 0.1401580000, 0.1532260000, 0.1649310000, 0.1904290000, 0.2120940000, 0.2567770000, 0.2929080000, 0.3654830000, 0.4237390000, 0.6388590000, 1.1896400000, 2.9007100000", \
                            "0.1794080000, 0.1868490000, 0.1938520000, 0.2101760000, 0.2249610000, 0.2575310000, 0.2852980000, 0.3431070000, 0.3900330000, 0.4839700000, 0.5586450000, 0.8278870000, 1.3262300000, 2.9053500000", \
                            "0.2270660000, 0.2354260000, 0.2433680000, 0.2622040000, 0.2793080000, 0.3172770000, 0.3498960000, 0.4182780000, 0.4740810000, 0.5861480000, 0.6749960000, 0.9915550000, 1.5122300000, 2.9610400000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("0.0155895938, 0.0156955687, 0.0157802857, 0.0159303722, 0.0160255587, 0.0161580610, 0.0162245032, 0.0163065380, 0.0163342128, 0.0163658629, 0.0163696129, 0.0164144665, 0.0162579842, 0.0149939084", \
                            "0.0151879777, 0.0152907486, 0.0153799656, 0.0155581321, 0.0156876986, 0.0158949009, 0.0160128231, 0.0161645180, 0.0162316128, 0.0163070028, 0.0163372128, 0.0163676664, 0.0162579841, 0.0150659083", \
                            "0.0148362755, 0.0149122984, 0.0149827054, 0.0151381919, 0.0152664984, 0.0155068207, 0.0156679430, 0.0159049578, 0.0160301926, 0.0161808226, 0.0162454127, 0.0163262662, 0.0161067839, 0.0147779081", \
                            "0.0146238571, 0.0146686140, 0.0147112650, 0.0148102315, 0.0148996580, 0.0150931803, 0.0152478226, 0.0155233574, 0.0156984522, 0.0159412422, 0.0160618123, 0.0162524658, 0.0161229835, 0.0149039077", \
                            "0.0145869206, 0.0146134076, 0.0146405245, 0.0147060110, 0.0147675376, 0.0149077798, 0.0150307421, 0.0152778369, 0.0154567117, 0.0157374818, 0.0158944118, 0.0161750654, 0.0161265830, 0.0149579072", \
                            "0.0146095462, 0.0146254851, 0.0146423241, 0.0146853106, 0.0147284771, 0.0148323594, 0.0149268816, 0.0151340164, 0.0152984913, 0.0155832213, 0.0157576113, 0.0160976649, 0.0161085826, 0.0149759068", \
                            "0.0147388211, 0.0147402161, 0.0147425831, 0.0147533496, 0.0147675361, 0.0148148984, 0.0148665806, 0.0149955954, 0.0151147102, 0.0153609203, 0.0155380103, 0.0159500639, 0.0160491816, 0.0150119058", \
                            "0.0149229241, 0.0149113951, 0.0149047620, 0.0148910486, 0.0148852551, 0.0148894173, 0.0149090596, 0.0149804744, 0.0150571092, 0.0152458993, 0.0154030093, 0.0158330629, 0.0160023806, 0.0150119048", \
                            "0.0154255539, 0.0153942428, 0.0153657398, 0.0153127863, 0.0152684728, 0.0152011751, 0.0151621373, 0.0151269922, 0.0151341470, 0.0151976570, 0.0152878070, 0.0156548606, 0.0159033783, 0.0150299025", \
                            "0.0160016236, 0.0159536806, 0.0159096975, 0.0158155240, 0.0157470906, 0.0156155328, 0.0155271751, 0.0153995099, 0.0153424047, 0.0153072747, 0.0153238048, 0.0155702584, 0.0158277760, 0.0150479002", \
                            "0.0174309986, 0.0173429155, 0.0172658125, 0.0171005390, 0.0169647855, 0.0167126278, 0.0165313901, 0.0162302049, 0.0160452997, 0.0157945297, 0.0156801998, 0.0156098533, 0.0157647710, 0.0151018952", \
                            "0.0189831335, 0.0188621105, 0.0187533275, 0.0185189340, 0.0183275605, 0.0179578628, 0.0176905850, 0.0172318998, 0.0169337746, 0.0164850047, 0.0162381947, 0.0158420483, 0.0158043660, 0.0151738902", \
                            "0.0226761824, 0.0224935993, 0.0223266763, 0.0219580028, 0.0216498093, 0.0210426916, 0.0205916338, 0.0198015686, 0.0192698035, 0.0184165735, 0.0178941835, 0.0167744371, 0.0161715548, 0.0154438790", \
                            "0.0265531912, 0.0263211081, 0.0261066651, 0.0256263916, 0.0252175781, 0.0243966204, 0.0237745626, 0.0226678775, 0.0219134523, 0.0206788023, 0.0198957723, 0.0180614259, 0.0168195436, 0.0158218678");
                }
                fall_power ("energy_14x14") {
                    index_1 ("0.0050000000, 0.0111234347, 0.0247461600, 0.0550524591, 0.0887634731, 0.1224744871, 0.1974709399, 0.2724673927, 0.4393110220, 0.6061546514, 0.9773294956, 1.3485043397, 2.1742521699, 3.0000000000");
                    index_2 ("0.0005000000, 0.0008839639, 0.0012679278, 0.0022416048, 0.0032152817, 0.0056843859, 0.0081534901, 0.0144147816, 0.0206760731, 0.0365538041, 0.0524315351, 0.1329588001, 0.3371643132, 0.8550000000");
                    values ("-0.0027583381, -0.0026690401, -0.0025938541, -0.0024517981, -0.0023538061, -0.0022081321, -0.0021319021, -0.0020501461, -0.0020033281, -0.0019660502, -0.0019302122, -0.0019124463, -0.0017508624, -0.0017153257", \
                            "-0.0033779521, -0.0032667301, -0.0031682881, -0.0029649061, -0.0028118161, -0.0025563061, -0.0024089581, -0.0022276621, -0.0021376801, -0.0020421002, -0.0020020682, -0.0019617303, -0.0019157766, -0.0018817033", \
                            "-0.0040668301, -0.0039612061, -0.0038627461, -0.0036448201, -0.0034630201, -0.0031233601, -0.0028967941, -0.0025719841, -0.0024039001, -0.0022104902, -0.0021239462, -0.0019931403, -0.0019542246, -0.0019129333", \
                            "-0.0046252801, -0.0045414181, -0.0044694181, -0.0043154461, -0.0041478661, -0.0038241361, -0.0035796601, -0.0031415761, -0.0028726922, -0.0025320062, -0.0023669642, -0.0020999343, -0.0019714146, -0.0019267573", \
                            "-0.0048055141, -0.0047617381, -0.0047178901, -0.0045932221, -0.0044757001, -0.0042117481, -0.0039909601, -0.0035537762, -0.0032541122, -0.0028258922, -0.0025979942, -0.0022157103, -0.0020282766, -0.0019548193", \
                            "-0.0048753541, -0.0048402721, -0.0048045421, -0.0047133541, -0.0046253341, -0.0044165701, -0.0042230702, -0.0038253962, -0.0035350022, -0.0030645722, -0.0027991082, -0.0023164743, -0.0020803866, -0.0019748173", \
                            "-0.0048527282, -0.0048400022, -0.0048208502, -0.0047725202, -0.0047219582, -0.0045925382, -0.0044688962, -0.0041708702, -0.0039187262, -0.0034523462, -0.0031490102, -0.0025225743, -0.0021727806, -0.0020176213", \
                            "-0.0047331542, -0.0047343062, -0.0047305082, -0.0047137322, -0.0046857962, -0.0046105022, -0.0045340202, -0.0043178222, -0.0041178602, -0.0037027802, -0.0034013162, -0.0026973724, -0.0022643646, -0.0020562134", \
                            "-0.0043392602, -0.0043517342, -0.0043661702, -0.0043972382, -0.0044162822, -0.0044340662, -0.0044243822, -0.0043488182, -0.0042481082, -0.0039709803, -0.0037284843, -0.0029959744, -0.0024338347, -0.0021342794", \
                            "-0.0038104742, -0.0038572202, -0.0038998442, -0.0039644462, -0.0040248182, -0.0041111642, -0.0041573882, -0.0041871783, -0.0041623743, -0.0040205883, -0.0038491023, -0.0031963684, -0.0025722907, -0.0022030754", \
                            "-0.0024766743, -0.0025536783, -0.0026299263, -0.0027832683, -0.0029094123, -0.0031388403, -0.0032963583, -0.0035297463, -0.0036504723, -0.0037539364, -0.0037432084, -0.0033880145, -0.0027844388, -0.0023255475", \
                            "-0.0009620536, -0.0010820398, -0.0011863192, -0.0014181646, -0.0016082896, -0.0019696324, -0.0022277524, -0.0026471884, -0.0028971004, -0.0032221444, -0.0033562625, -0.0033420786, -0.0028832408, -0.0024077536", \
                            "0.0026891275, 0.0025068775, 0.0023401435, 0.0019680475, 0.0016536253, 0.0010288921, 0.0005626309, -0.0002437656, -0.0007678842, -0.0015544824, -0.0019915566, -0.0027381787, -0.0027968050, -0.0024649577", \
                            "0.0065495513, 0.0063179633, 0.0061032413, 0.0056181953, 0.0052007393, 0.0043506533, 0.0036982253, 0.0025322393, 0.0017471297, 0.0005148281, -0.0002160782, -0.0017151669, -0.0023965212, -0.0023713399");
                }
            }
        }
    }
}

// Test parameters: an 8 ns read at every point and in both modes

localparam real VCC_0_V = 1.35;
localparam real VCC_1_V = 1.575;
localparam real VCC_2_V = 1.8;
localparam real BOOST_V = 0.15;
localparam real VBOOST_LIMIT_V = 1.95;
localparam real VMIN_BOOST_V = 1.0;
localparam real VMIN_OFF_V = 1.0;

// boost mode
localparam integer READS_BOOST_0 = 1;
localparam real CLOCK_TO_RWL_BOOST_0_NS = 1.0;
localparam real RWL_TO_SO_BOOST_0_NS = 6.5;
localparam real SO_TO_Q_BOOST_0_NS = 0.5;
localparam integer WRITES_BOOST_0 = 1;
localparam real CLOCK_TO_WWL_BOOST_0_NS = 0.5;
localparam real WWL_TO_SETTLED_BOOST_0_NS = 2.5;
localparam integer READS_BOOST_1 = 1;
localparam real CLOCK_TO_RWL_BOOST_1_NS = 1.0;
localparam real RWL_TO_SO_BOOST_1_NS = 6.5;
localparam real SO_TO_Q_BOOST_1_NS = 0.5;
localparam integer WRITES_BOOST_1 = 1;
localparam real CLOCK_TO_WWL_BOOST_1_NS = 0.5;
localparam real WWL_TO_SETTLED_BOOST_1_NS = 2.5;
localparam integer READS_BOOST_2 = 1;
localparam real CLOCK_TO_RWL_BOOST_2_NS = 1.0;
localparam real RWL_TO_SO_BOOST_2_NS = 6.5;
localparam real SO_TO_Q_BOOST_2_NS = 0.5;
localparam integer WRITES_BOOST_2 = 1;
localparam real CLOCK_TO_WWL_BOOST_2_NS = 0.5;
localparam real WWL_TO_SETTLED_BOOST_2_NS = 2.5;

// off mode
localparam integer READS_OFF_0 = 1;
localparam real CLOCK_TO_RWL_OFF_0_NS = 1.0;
localparam real RWL_TO_SO_OFF_0_NS = 6.5;
localparam real SO_TO_Q_OFF_0_NS = 0.5;
localparam integer WRITES_OFF_0 = 1;
localparam real CLOCK_TO_WWL_OFF_0_NS = 0.5;
localparam real WWL_TO_SETTLED_OFF_0_NS = 2.5;
localparam integer READS_OFF_1 = 1;
localparam real CLOCK_TO_RWL_OFF_1_NS = 1.0;
localparam real RWL_TO_SO_OFF_1_NS = 6.5;
localparam real SO_TO_Q_OFF_1_NS = 0.5;
localparam integer WRITES_OFF_1 = 1;
localparam real CLOCK_TO_WWL_OFF_1_NS = 0.5;
localparam real WWL_TO_SETTLED_OFF_1_NS = 2.5;
localparam integer READS_OFF_2 = 1;
localparam real CLOCK_TO_RWL_OFF_2_NS = 1.0;
localparam real RWL_TO_SO_OFF_2_NS = 6.5;
localparam real SO_TO_Q_OFF_2_NS = 0.5;
localparam integer WRITES_OFF_2 = 1;
localparam real CLOCK_TO_WWL_OFF_2_NS = 0.5;
localparam real WWL_TO_SETTLED_OFF_2_NS = 2.5;

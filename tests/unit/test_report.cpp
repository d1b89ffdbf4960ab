// Report figure tests
#include <gtest/gtest.h>

#include <iostream>

#include "common/error.h"
#include "report/report.h"

using namespace vorcc;
using namespace vorcc::report;

TEST(Report, KitMedianPerCell) {
  std::string csv =
      "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
      "a,A-X,combinational,cell_rise,0 0,110,100\n"
      "a,A-X,combinational,cell_fall,0 1,95,100\n"
      "a,A-X,combinational,cell_fall,0 2,100,100\n"
      "b,A-Y,combinational,cell_rise,0 0,130,100\n";
  std::cout << "report: median of |own - kit| / kit per cell\n";
  auto medians = kitMedianByCell(readReference(csv));
  EXPECT_NEAR(medians.at("a"), 5.0, 1e-9);
  EXPECT_NEAR(medians.at("b"), 30.0, 1e-9);
  std::string crlf = "cell,arc,table,own_ps,kit_ps\r\na,A-X,cell_rise,90,100\r\n";
  EXPECT_NEAR(kitMedianByCell(readReference(crlf)).at("a"), 10.0, 1e-9);
  EXPECT_NEAR(median({4, 1, 3, 2}), 2.5, 1e-12);

  // Rows of when groups do not count toward a cell's median
  std::string groups = csv + "a,A-X@B&!C,combinational,cell_rise,0 0,200,100\n"
                             "a,A-X@(B&C)|(!B&!C),combinational,cell_rise,0 0,300,100\n";
  EXPECT_NEAR(kitMedianByCell(readReference(groups)).at("a"), 5.0, 1e-9);
  EXPECT_THROW(kitMedianByCell(readReference("cell,arc,table,own_ps,kit_ps\na,A-X@B,cell_rise,90,100\n")).at("a"),
               std::out_of_range);
  EXPECT_NEAR(median({3, 1, 2}), 2, 1e-12);
}

TEST(Report, ConstraintRowsStayOutOfTheKitMedian) {
  std::string csv =
      "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
      "d,CLK-Q,rising_edge,cell_rise,0 0,110,100\n"
      "d,CLK-Q,rising_edge,cell_fall,0 0,96,100\n"
      "d,CLK-RESET_B,recovery_rising,rise_constraint,0 0,-80,-50\n"
      "d,CLK-CLK,min_pulse_width,fall_constraint,0 0,300,100\n";
  std::cout << "report: a negative recovery constraint is read, and constraints do not count toward the median\n";
  auto rows = readReference(csv);
  ASSERT_EQ(rows.size(), 4u);
  EXPECT_NEAR(rows[2].kit, -50, 1e-12);
  EXPECT_NEAR(kitMedianByCell(rows).at("d"), 7.0, 1e-9);

  std::cout << "report: a zero constraint and a negative delay in the kit fail\n";
  std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
  std::string message;
  try {
    readReference(header + "d,CLK-D,hold_rising,rise_constraint,0 0,5,0\n");
  } catch (const Error& error) {
    message = error.what();
  }
  std::cout << "report: " << message << "\n";
  EXPECT_NE(message.find("rise_constraint is zero"), std::string::npos);
  EXPECT_THROW(readReference(header + "d,CLK-Q,rising_edge,cell_rise,0 0,5,-1\n"), Error);
  EXPECT_THROW(readReference(header + "d,CLK-Q,rising_edge,rise_transition,0 0,5,0\n"), Error);
}

TEST(Report, GarbledReferenceFails) {
  std::cout << "report: a missing column, a short row and an unparsed number fail\n";
  EXPECT_THROW(readReference(""), Error);
  EXPECT_THROW(readReference("cell,arc,table,own_ps\na,b,c,1\n"), Error);
  EXPECT_THROW(readReference("cell,arc,table,own_ps,kit_ps\na,b,c,1\n"), Error);
  EXPECT_THROW(readReference("cell,arc,table,own_ps,kit_ps\na,b,c,1x,2\n"), Error);
  EXPECT_THROW(readReference("cell,arc,table,own_ps,kit_ps\na,b,c,1,0\n"), Error);
  EXPECT_THROW(readReference("cell,arc,table,own_ps,kit_ps\n"), Error);
}

TEST(Report, ArcErrorAgainstTheSlowestStateOrTheRange) {
  auto make = [](const char* figure, const char* values) {
    return boost::json::parse(std::string(R"({"checks":{"arcs":{"items":[{"name":"c/tt/)") + figure +
                              R"(/A-X/rise","table_ps":100,"ngspice_ps":)" + values + "}]}}}");
  };
  std::cout << "report: a delay against the slowest state, either order\n";
  EXPECT_NEAR(readArcErrors(make("delay", "[101, 104]"))[0].errorPs(), 4, 1e-12);
  EXPECT_NEAR(readArcErrors(make("delay", "[104, 101]"))[0].errorPs(), 4, 1e-12);
  EXPECT_NEAR(readArcErrors(make("delay", "[104, 101]"))[0].errorPct(), 400.0 / 104, 1e-9);
  EXPECT_NEAR(readArcErrors(make("delay", "[97, 99]"))[0].errorPs(), 1, 1e-12);
  std::cout << "report: a slew against the range of the states\n";
  EXPECT_NEAR(readArcErrors(make("slew", "[104, 101]"))[0].errorPs(), 1, 1e-12);
  EXPECT_NEAR(readArcErrors(make("slew", "[95, 104]"))[0].errorPs(), 0, 1e-12);
  EXPECT_NEAR(readArcErrors(make("slew", "[90, 98]"))[0].errorPs(), 2, 1e-12);
  EXPECT_THROW(readArcErrors(make("delay", "[]")), Error);
  EXPECT_THROW(readArcErrors(make("energy", "[100]")), Error);
  EXPECT_THROW(readArcErrors(boost::json::parse(R"({"checks":{}})")), Error);
}

TEST(Report, WorstArcErrorPerCellInBothOrders) {
  ArcError small{"a/tt/delay/A-X/rise", 100, 101, 101, true};
  ArcError large{"a/tt/delay/A-X/fall", 100, 104, 104, true};
  ArcError slew{"a/tt/slew/A-X/rise", 100, 90, 98, false};
  ArcError other{"b/tt/delay/A-Y/rise", 100, 99, 99, true};
  std::cout << "report: the worst delay and slew error of each cell, either order\n";
  for (const auto& errors : {std::vector<ArcError>{small, large, slew, other},
                             std::vector<ArcError>{other, slew, large, small}}) {
    auto cells = worstArcErrorsByCell(errors);
    ASSERT_EQ(cells.size(), 2u);
    EXPECT_EQ(cells.at("a").delayItems, 2u);
    EXPECT_EQ(cells.at("a").slewItems, 1u);
    EXPECT_NEAR(cells.at("a").worstDelayPct, 400.0 / 104, 1e-9);
    EXPECT_NEAR(cells.at("a").worstSlewPct, 200.0 / 98, 1e-9);
    EXPECT_NEAR(cells.at("b").worstDelayPct, 100.0 / 99, 1e-9);
  }
  EXPECT_THROW(worstArcErrorsByCell({ArcError{"noslash", 100, 100, 100, true}}), Error);
}

TEST(Report, StepTimesFromTheCiLog) {
  std::string log = "=== build: passed in 12.5 s\nnoise\n=== make test: FAILED (exit 2) in 3.0 s\n";
  std::cout << "report: step times\n";
  auto steps = readStepTimes(log);
  ASSERT_EQ(steps.size(), 2u);
  EXPECT_EQ(steps[0].step, "build");
  EXPECT_NEAR(steps[1].seconds, 3.0, 1e-12);
  EXPECT_THROW(readStepTimes("nothing here\n"), Error);
}

// Liberty reader tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/reader.h"

using vorcc::Error;
namespace liberty = vorcc::liberty;

namespace {

const std::string caseFolder = std::string(VORCC_SOURCE_DIR) + "/tests/cases/liberty/";

// Bilinear value written out as two passes along the load, then one along the slew
double bilinear(double s0, double s1, double l0, double l1, double v00, double v01, double v10, double v11, double s,
                double l) {
  const double low = v00 + (v01 - v00) * (l - l0) / (l1 - l0);
  const double high = v10 + (v11 - v10) * (l - l0) / (l1 - l0);
  return low + (high - low) * (s - s0) / (s1 - s0);
}

double surface(double slew, double load) { return std::exp(3 * slew) * (std::sqrt(load) + 40 * load * load); }

liberty::Table2 productTable() {
  liberty::Table2 table;
  table.index1 = {0.01, 0.05, 0.2, 0.8};
  table.index2 = {0.001, 0.004, 0.02, 0.1};
  for (double slew : table.index1) {
    table.values.emplace_back();
    for (double load : table.index2) table.values.back().push_back(surface(slew, load));
  }
  return table;
}

void expectClose(double got, double want) { EXPECT_NEAR(got, want, 1e-12 * std::max(1.0, std::abs(want))); }

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

// Replace the first occurrence of from that follows anchor
std::string replaceAfter(std::string text, const std::string& anchor, const std::string& from, const std::string& to) {
  size_t start = text.find(anchor);
  EXPECT_NE(start, std::string::npos) << anchor;
  if (start == std::string::npos) return text;
  size_t at = text.find(from, start);
  EXPECT_NE(at, std::string::npos) << from;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  return text;
}

int lineOf(const std::string& text, const std::string& anchor) {
  size_t at = text.find(anchor);
  EXPECT_NE(at, std::string::npos) << anchor;
  return 1 + static_cast<int>(std::count(text.begin(), text.begin() + std::min(at, text.size()), '\n'));
}

// Expect a read error that names the source and the line
void expectRejectedAt(const std::string& text, int line) {
  try {
    liberty::readLibraryText(text, "reader_case.lib");
    ADD_FAILURE() << "no error; expected one at line " << line;
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
    EXPECT_NE(std::string(error.what()).find("reader_case.lib:" + std::to_string(line) + ":"), std::string::npos)
        << "expected line " << line << ": " << error.what();
  }
}

void expectRejected(const std::string& text, const std::string& anchor) { expectRejectedAt(text, lineOf(text, anchor)); }

// Rectangle of current from start to stop, referenced to the given time
liberty::CurrentVector rectangle(double slew, double load, double reference, double start, double stop,
                                 double current) {
  return {slew, load, reference, {start, stop}, {current, current}};
}

double rectangleCharge(const liberty::CurrentVector& vector) {
  return vector.current.front() * (vector.time.back() - vector.time.front());
}

// Voltage of a weighted sum of rectangles at time t after the reference
// Grid of slews {0.02, 0.2} ns and loads {0.002, 0.02} pF
liberty::CcsTable rectangleTable() {
  liberty::CcsTable table;
  table.vectors.push_back(rectangle(0.02, 0.002, 0.11, 0.12, 0.14, 0.18));
  table.vectors.push_back(rectangle(0.02, 0.02, 0.11, 0.12, 0.23, 0.33));
  table.vectors.push_back(rectangle(0.2, 0.002, 0.2, 0.21, 0.26, 0.07));
  table.vectors.push_back(rectangle(0.2, 0.02, 0.2, 0.22, 0.35, 0.28));
  return table;
}

// Weights in the order 00, 01, 10, 11 of the rectangle table
std::vector<double> cornerWeights(double slew, double load) {
  const double s = (slew - 0.02) / (0.2 - 0.02);
  const double l = (load - 0.002) / (0.02 - 0.002);
  return {(1 - s) * (1 - l), (1 - s) * l, s * (1 - l), s * l};
}

void expectSameTable(const liberty::Table2& got, const liberty::Table2& want) {
  ASSERT_EQ(got.index1.size(), want.index1.size());
  ASSERT_EQ(got.index2.size(), want.index2.size());
  for (size_t i = 0; i < want.index1.size(); ++i) EXPECT_DOUBLE_EQ(got.index1[i], want.index1[i]);
  for (size_t j = 0; j < want.index2.size(); ++j) EXPECT_DOUBLE_EQ(got.index2[j], want.index2[j]);
  ASSERT_EQ(got.values.size(), want.values.size());
  for (size_t i = 0; i < want.values.size(); ++i) {
    ASSERT_EQ(got.values[i].size(), want.values[i].size());
    for (size_t j = 0; j < want.values[i].size(); ++j) EXPECT_DOUBLE_EQ(got.values[i][j], want.values[i][j]);
  }
}

void expectSameTable(const liberty::Table1& got, const liberty::Table1& want) {
  ASSERT_EQ(got.index1.size(), want.index1.size());
  ASSERT_EQ(got.values.size(), want.values.size());
  for (size_t i = 0; i < want.index1.size(); ++i) {
    EXPECT_DOUBLE_EQ(got.index1[i], want.index1[i]);
    EXPECT_DOUBLE_EQ(got.values[i], want.values[i]);
  }
}

void expectSameCcs(const liberty::CcsTable& got, const liberty::CcsTable& want) {
  ASSERT_EQ(got.vectors.size(), want.vectors.size());
  for (size_t k = 0; k < want.vectors.size(); ++k) {
    const liberty::CurrentVector& a = got.vectors[k];
    const liberty::CurrentVector& b = want.vectors[k];
    EXPECT_DOUBLE_EQ(a.slew, b.slew);
    EXPECT_DOUBLE_EQ(a.load, b.load);
    EXPECT_DOUBLE_EQ(a.referenceTime, b.referenceTime);
    ASSERT_EQ(a.time.size(), b.time.size());
    ASSERT_EQ(a.current.size(), b.current.size());
    for (size_t m = 0; m < b.time.size(); ++m) {
      EXPECT_DOUBLE_EQ(a.time[m], b.time[m]);
      EXPECT_DOUBLE_EQ(a.current[m], b.current[m]);
    }
  }
}

const char* writtenCell = R"(  cell ("reader_case__buf_1") {
    area : 3.75;
    pin ("A") {
      direction : input;
      capacitance : 0.00171;
      rise_capacitance : 0.00176;
      fall_capacitance : 0.00166;
      receiver_capacitance () {
        receiver_capacitance1_rise ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00161, 0.00172");
        }
        receiver_capacitance1_fall ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00158, 0.00166");
        }
        receiver_capacitance2_rise ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00181, 0.00193");
        }
        receiver_capacitance2_fall ("vorcc_receiver_cap") {
          index_1 ("0.01, 0.5");
          values ("0.00171, 0.00179");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("vorcc_delay") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.05");
          values ( \
            "0.031, 0.241", \
            "0.148, 0.395" \
          );
        }
        output_current_rise () {
          vector ("vorcc_output_current") {
            reference_time : 0.1083;
            index_1 ("0.01");
            index_2 ("0.0005");
            index_3 ("0.1, 0.11, 0.12");
            values ("0.001, 0.35, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1084;
            index_1 ("0.01");
            index_2 ("0.05");
            index_3 ("0.1, 0.2, 0.4");
            values ("0.001, 0.33, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.345;
            index_1 ("0.5");
            index_2 ("0.0005");
            index_3 ("0.1, 0.35, 0.6");
            values ("0.0005, 0.19, 0.002");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.346;
            index_1 ("0.5");
            index_2 ("0.05");
            index_3 ("0.1, 0.4, 0.9");
            values ("0.0005, 0.3, 0.004");
          }
        }
      }
    }
  }
)";

}

TEST(LibertyTable2, InterpolatesInsideAndOutsideGrid) {
  std::cout << "looking up a table of exp(3s) * (sqrt(l) + 40 l^2), which is not bilinear itself\n";
  const liberty::Table2 table = productTable();
  const auto& s = table.index1;
  const auto& l = table.index2;
  const auto& v = table.values;

  // Corners of every cell of the grid differ
  for (size_t i = 0; i + 1 < s.size(); ++i)
    for (size_t j = 0; j + 1 < l.size(); ++j) {
      EXPECT_NE(v[i][j] - v[i][j + 1], v[i + 1][j] - v[i + 1][j + 1]);
      EXPECT_NE(v[i][j], v[i + 1][j + 1]);
    }

  struct Point {
    const char* label;
    double slew, load;
    size_t i, j;
  };
  const Point points[] = {
      {"off grid in both axes", 0.11, 0.009, 1, 1},
      {"last interval of both axes", 0.53, 0.061, 2, 2},
      {"first interval of both axes", 0.02, 0.002, 0, 0},
      {"on the last grid point", 0.8, 0.1, 2, 2},
      {"past the last point of both axes", 1.1, 0.16, 2, 2},
      {"below the first point of both axes", 0.002, 0.0004, 0, 0},
      {"slew inside, load past the grid", 0.3, 0.13, 2, 2},
      {"slew below the grid, load inside", 0.0, 0.03, 0, 2},
  };
  for (const Point& point : points) {
    const double want = bilinear(s[point.i], s[point.i + 1], l[point.j], l[point.j + 1], v[point.i][point.j],
                                 v[point.i][point.j + 1], v[point.i + 1][point.j], v[point.i + 1][point.j + 1],
                                 point.slew, point.load);
    const double got = table.lookup(point.slew, point.load);
    std::cout << "  " << point.label << " (" << point.slew << " ns, " << point.load << " pF): " << got
              << ", bilinear " << want << ", surface " << surface(point.slew, point.load) << "\n";
    expectClose(got, want);
  }

  // The table is not bilinear, so the test can tell intervals apart
  const double inside = table.lookup(0.11, 0.009);
  EXPECT_GT(std::abs(inside - surface(0.11, 0.009)), 1e-4);
  const double wrongInterval = bilinear(s[0], s[1], l[0], l[1], v[0][0], v[0][1], v[1][0], v[1][1], 1.1, 0.16);
  EXPECT_GT(std::abs(table.lookup(1.1, 0.16) - wrongInterval), 1e-2);

  // Grid points return the stored value
  for (size_t i = 0; i < s.size(); ++i)
    for (size_t j = 0; j < l.size(); ++j) expectClose(table.lookup(s[i], l[j]), v[i][j]);
}

TEST(LibertyTable2, RejectsOnePointAxisAndBadShape) {
  std::cout << "looking up tables with a one-point axis, a short row or a non-finite point\n";
  liberty::Table2 table = productTable();
  EXPECT_THROW(table.lookup(std::numeric_limits<double>::quiet_NaN(), 0.01), Error);
  EXPECT_THROW(table.lookup(0.1, std::numeric_limits<double>::infinity()), Error);

  liberty::Table2 onePointSlew = table;
  onePointSlew.index1 = {0.01};
  onePointSlew.values.resize(1);
  EXPECT_THROW(onePointSlew.lookup(0.01, 0.01), Error);

  liberty::Table2 onePointLoad = table;
  onePointLoad.index2 = {0.001};
  for (auto& row : onePointLoad.values) row.resize(1);
  EXPECT_THROW(onePointLoad.lookup(0.01, 0.001), Error);

  liberty::Table2 shortRow = table;
  shortRow.values[2].pop_back();
  EXPECT_THROW(shortRow.lookup(0.1, 0.01), Error);

  liberty::Table2 descending = table;
  std::swap(descending.index2[1], descending.index2[2]);
  EXPECT_THROW(descending.lookup(0.1, 0.01), Error);
}

TEST(LibertyTable1, InterpolatesInsideAndOutsideGrid) {
  std::cout << "looking up a table of 0.0015 + 0.0004 * sqrt(x)\n";
  liberty::Table1 table;
  table.index1 = {0.01, 0.05, 0.3, 1.5};
  for (double x : table.index1) table.values.push_back(0.0015 + 0.0004 * std::sqrt(x));
  const auto& x = table.index1;
  const auto& v = table.values;
  auto line = [&](size_t i, double at) { return v[i] + (v[i + 1] - v[i]) * (at - x[i]) / (x[i + 1] - x[i]); };

  const std::pair<double, size_t> points[] = {{0.02, 0}, {0.2, 1}, {0.9, 2}, {1.5, 2}, {2.4, 2}, {0.001, 0}};
  for (const auto& [at, interval] : points) {
    const double got = table.lookup(at);
    std::cout << "  at " << at << " ns: " << got << ", linear over interval " << interval << " " << line(interval, at)
              << "\n";
    expectClose(got, line(interval, at));
  }
  EXPECT_GT(std::abs(table.lookup(0.9) - (0.0015 + 0.0004 * std::sqrt(0.9))), 1e-6);
  EXPECT_GT(std::abs(table.lookup(2.4) - line(1, 2.4)), 1e-5);

  liberty::Table1 onePoint;
  onePoint.index1 = {0.01};
  onePoint.values = {0.0016};
  EXPECT_THROW(onePoint.lookup(0.01), Error);
  liberty::Table1 shortValues = table;
  shortValues.values.pop_back();
  EXPECT_THROW(shortValues.lookup(0.1), Error);
  EXPECT_THROW(table.lookup(std::numeric_limits<double>::quiet_NaN()), Error);
}

TEST(LibertyReader, ReadsCaseLibrary) {
  std::cout << "reading tests/cases/liberty/reader_case.lib\n";
  const liberty::LibraryModel library = liberty::readLibrary(caseFolder + "reader_case.lib");
  EXPECT_EQ(library.name, "reader_case");
  EXPECT_EQ(library.timeUnitNs, 1);
  EXPECT_EQ(library.capacitanceUnitPf, 1);
  EXPECT_EQ(library.currentUnitMa, 1);
  ASSERT_EQ(library.cells.size(), 1u);
  const liberty::CellModel& cell = library.cell("case_buf");
  EXPECT_THROW(library.cell("case_inv"), Error);

  // Pins and receiver capacitance
  ASSERT_EQ(cell.pins.size(), 2u);
  const liberty::PinModel& input = cell.pin("A");
  EXPECT_EQ(input.direction, "input");
  EXPECT_EQ(input.capacitance, 0.00171);
  EXPECT_EQ(input.riseCapacitance, 0.00176);
  EXPECT_EQ(input.fallCapacitance, 0.00166);
  ASSERT_TRUE(input.receiver.has_value());
  EXPECT_EQ(input.receiver->c1Rise.index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(input.receiver->c1Rise.values, (std::vector<double>{0.00161, 0.00167, 0.00172}));
  EXPECT_EQ(input.receiver->c1Fall.values, (std::vector<double>{0.00158, 0.00163, 0.00166}));
  EXPECT_EQ(input.receiver->c2Rise.values, (std::vector<double>{0.00181, 0.00185, 0.00193}));
  EXPECT_EQ(input.receiver->c2Fall.values, (std::vector<double>{0.00171, 0.00176, 0.00179}));
  EXPECT_EQ(cell.pin("X").direction, "output");
  EXPECT_EQ(cell.pin("X").capacitance, 0);
  EXPECT_FALSE(cell.pin("X").receiver.has_value());
  EXPECT_THROW(cell.pin("B"), Error);

  // NLDM tables
  ASSERT_EQ(cell.arcs.size(), 1u);
  const liberty::TimingArc& arc = cell.arc("X", "A");
  EXPECT_THROW(cell.arc("X", "B"), Error);
  EXPECT_THROW(cell.arc("A", "X"), Error);
  EXPECT_EQ(arc.timingSense, "positive_unate");
  EXPECT_EQ(arc.timingType, "combinational");
  EXPECT_EQ(arc.when, "");
  ASSERT_TRUE(arc.cellRise && arc.cellFall && arc.riseTransition && arc.fallTransition);
  EXPECT_EQ(arc.cellRise->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.cellRise->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.cellRise->values[1], (std::vector<double>{0.047, 0.069, 0.262}));
  EXPECT_EQ(arc.fallTransition->values[2], (std::vector<double>{0.077, 0.102, 0.381}));
  std::cout << "  rise_transition takes its indexes from template case_delay\n";
  EXPECT_EQ(arc.riseTransition->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.riseTransition->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.riseTransition->values[0], (std::vector<double>{0.018, 0.061, 0.472}));
  std::cout << "  cell_fall on the load-first template comes back slew-first\n";
  EXPECT_EQ(arc.cellFall->index1, (std::vector<double>{0.01, 0.1, 1}));
  EXPECT_EQ(arc.cellFall->index2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(arc.cellFall->values[0], (std::vector<double>{0.027, 0.043, 0.187}));
  EXPECT_EQ(arc.cellFall->values[2], (std::vector<double>{0.126, 0.147, 0.305}));
  EXPECT_EQ(arc.cellFall->lookup(1, 0.01), 0.147);

  // CCS vectors
  ASSERT_TRUE(arc.currentRise && arc.currentFall);
  EXPECT_EQ(arc.currentRise->vectors.size(), 4u);
  EXPECT_EQ(arc.currentRise->slews(), (std::vector<double>{0.01, 0.1}));
  EXPECT_EQ(arc.currentRise->loads(), (std::vector<double>{0.001, 0.01}));
  const liberty::CurrentVector& rise = arc.currentRise->at(0.1, 0.001);
  EXPECT_EQ(rise.referenceTime, 0.145);
  EXPECT_EQ(rise.time, (std::vector<double>{0.1, 0.13, 0.15, 0.16, 0.175}));
  EXPECT_EQ(rise.current, (std::vector<double>{0.0005, 0.05, 0.19, 0.07, 0.002}));
  const liberty::CurrentVector& fall = arc.currentFall->at(0.01, 0.01);
  EXPECT_EQ(fall.referenceTime, 0.1082);
  EXPECT_EQ(fall.current.front(), -0.002);
  EXPECT_THROW(arc.currentRise->at(0.05, 0.001), Error);

  // Related pins and arc lookups
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  std::cout << "  related_pin naming two pins gives two arcs\n";
  const liberty::LibraryModel twoPins =
      liberty::readLibraryText(replaceOnce(text, "related_pin : \"A\";\n        timing_sense",
                                           "related_pin : \"A B\";\n        timing_sense"),
                               "reader_case.lib");
  EXPECT_EQ(twoPins.cells[0].arcs.size(), 2u);
  EXPECT_EQ(twoPins.cells[0].arc("X", "B").cellRise->values, arc.cellRise->values);
  const liberty::LibraryModel repeated = liberty::readLibraryText(
      replaceOnce(text, "related_pin : \"A\";\n        timing_sense", "related_pin : \"A A\";\n        timing_sense"),
      "reader_case.lib");
  EXPECT_THROW(repeated.cells[0].arc("X", "A"), Error);
  const liberty::LibraryModel noType =
      liberty::readLibraryText(replaceOnce(text, "        timing_type : combinational;\n", ""), "reader_case.lib");
  EXPECT_EQ(noType.cells[0].arcs[0].timingType, "combinational");

  EXPECT_THROW(liberty::readLibrary(caseFolder + "no_such_library.lib"), Error);
}

TEST(LibertyReader, ConvertsPicosecondsAndFemtofarads) {
  std::cout << "reading the same library in ns, pF, mA and in ps, fF, uA\n";
  const liberty::LibraryModel ns = liberty::readLibrary(caseFolder + "reader_case.lib");
  const liberty::LibraryModel ps = liberty::readLibrary(caseFolder + "reader_case_ps.lib");
  EXPECT_DOUBLE_EQ(ps.timeUnitNs, 0.001);
  EXPECT_DOUBLE_EQ(ps.capacitanceUnitPf, 0.001);
  EXPECT_DOUBLE_EQ(ps.currentUnitMa, 0.001);

  const liberty::CellModel& a = ns.cell("case_buf");
  const liberty::CellModel& b = ps.cell("case_buf");
  for (const char* name : {"A", "X"}) {
    EXPECT_DOUBLE_EQ(b.pin(name).capacitance, a.pin(name).capacitance);
    EXPECT_DOUBLE_EQ(b.pin(name).riseCapacitance, a.pin(name).riseCapacitance);
    EXPECT_DOUBLE_EQ(b.pin(name).fallCapacitance, a.pin(name).fallCapacitance);
  }
  const auto& receiverA = *a.pin("A").receiver;
  const auto& receiverB = *b.pin("A").receiver;
  expectSameTable(receiverB.c1Rise, receiverA.c1Rise);
  expectSameTable(receiverB.c1Fall, receiverA.c1Fall);
  expectSameTable(receiverB.c2Rise, receiverA.c2Rise);
  expectSameTable(receiverB.c2Fall, receiverA.c2Fall);

  const liberty::TimingArc& arcA = a.arc("X", "A");
  const liberty::TimingArc& arcB = b.arc("X", "A");
  expectSameTable(*arcB.cellRise, *arcA.cellRise);
  expectSameTable(*arcB.cellFall, *arcA.cellFall);
  expectSameTable(*arcB.riseTransition, *arcA.riseTransition);
  expectSameTable(*arcB.fallTransition, *arcA.fallTransition);
  expectSameCcs(*arcB.currentRise, *arcA.currentRise);
  expectSameCcs(*arcB.currentFall, *arcA.currentFall);
  std::cout << "  cell_rise at 0.3 ns, 0.02 pF: " << arcA.cellRise->lookup(0.3, 0.02) << " ns and "
            << arcB.cellRise->lookup(0.3, 0.02) << " ns\n";
  EXPECT_DOUBLE_EQ(arcB.cellRise->lookup(0.3, 0.02), arcA.cellRise->lookup(0.3, 0.02));
}

TEST(LibertyReader, RejectsUnitsItCannotConvert) {
  std::cout << "reading libraries with missing or foreign units\n";
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  const std::string time = "  time_unit : \"1ns\";";
  const std::string load = "  capacitive_load_unit (1, pf);";
  const std::string current = "  current_unit : \"1mA\";";
  expectRejected(replaceOnce(text, time, "  time_unit : \"1min\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"1ks\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"1nV\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"ns\";"), "time_unit");
  expectRejected(replaceOnce(text, time, "  time_unit : \"0ns\";"), "time_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (1, uh);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (1);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, load, "  capacitive_load_unit (x, pf);"), "capacitive_load_unit");
  expectRejected(replaceOnce(text, current, "  current_unit : \"1mV\";"), "current_unit");
  expectRejected(replaceOnce(text, time + "\n", ""), "library (");
  expectRejected(replaceOnce(text, load + "\n", ""), "library (");
  expectRejected(replaceOnce(text, current + "\n", ""), "library (");

  std::cout << "  reading 10ps, 1ff and 100uA\n";
  std::string tens = replaceOnce(text, time, "  time_unit : \"10ps\";");
  tens = replaceOnce(tens, load, "  capacitive_load_unit (1, ff);");
  tens = replaceOnce(tens, current, "  current_unit : \"100uA\";");
  const liberty::LibraryModel scaled = liberty::readLibraryText(tens, "reader_case.lib");
  EXPECT_DOUBLE_EQ(scaled.timeUnitNs, 0.01);
  EXPECT_DOUBLE_EQ(scaled.capacitanceUnitPf, 0.001);
  EXPECT_DOUBLE_EQ(scaled.currentUnitMa, 0.1);
  EXPECT_DOUBLE_EQ(scaled.cells[0].arc("X", "A").cellRise->values[0][0], 0.00031);
}

TEST(LibertyReader, RejectsMalformedTables) {
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  const std::string cellRise = "cell_rise (case_delay) {";
  const std::string firstVector = "reference_time : 0.1083;";

  std::cout << "table values that do not match the indexes\n";
  expectRejected(replaceOnce(text, "\"0.047, 0.069, 0.262\"", "\"0.047, 0.069\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.047, 0.069, 0.262\"", "\"0.047, 0.069, 0.262, 0.3\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.148, 0.183, 0.395\");", "\"0.148, 0.183, 0.395\", \"1, 2, 3\");"),
                 "values (\"0.031");
  expectRejected(replaceOnce(text, "values (\"0.00161, 0.00167, 0.00172\");", "values (\"0.00161, 0.00167\");"),
                 "values (\"0.00161");

  std::cout << "indexes that do not ascend\n";
  expectRejected(replaceAfter(text, cellRise, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.1, 0.01, 1\");"),
                 "index_1 (\"0.1, 0.01, 1\");");
  expectRejected(replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 0.01\");"),
                 "index_2 (\"0.001, 0.01, 0.01\");");
  EXPECT_NO_THROW(liberty::readLibraryText(
      replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 0.0100001\");"),
      "reader_case.lib"));
  expectRejected(
      replaceAfter(text, "lu_table_template (case_delay) {", "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01, 1, 0.1\");"),
      "index_1 (\"0.01, 1, 0.1\");");

  std::cout << "a table with one-point indexes\n";
  expectRejected(replaceAfter(replaceAfter(text, cellRise, "index_1 (\"0.01, 0.1, 1\");", "index_1 (\"0.01\");"),
                              cellRise,
                              "values (\"0.031, 0.052, 0.241\", \\\n                  \"0.047, 0.069, 0.262\", \\\n"
                              "                  \"0.148, 0.183, 0.395\");",
                              "values (\"0.031, 0.052, 0.241\");"),
                 cellRise);

  std::cout << "tables without indexes of their own or from the template\n";
  std::string bare = replaceAfter(text, "lu_table_template (case_delay) {",
                                  "    index_1 (\"0.01, 0.1, 1\");\n    index_2 (\"0.001, 0.01, 0.1\");\n", "");
  expectRejected(bare, "rise_transition (case_delay)");
  expectRejected(replaceOnce(text, cellRise, "cell_rise (case_missing) {"), "cell_rise (case_missing)");
  expectRejected(replaceOnce(text, cellRise, "cell_rise (scalar) {"), "cell_rise (scalar)");
  expectRejected(replaceOnce(text, "    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.01, 0.1, 1\");",
                             "    variable_2 : input_transition_time;\n    index_1 (\"0.01, 0.1, 1\");"),
                 "variable_2 : input_transition_time");

  std::cout << "missing and garbled numbers\n";
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"0.031, , 0.241\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"0.031, 0.05z2, 0.241\""), "values (\"0.031");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\"", "\"\""), "values (\"\"");
  expectRejected(replaceAfter(text, cellRise, "index_2 (\"0.001, 0.01, 0.1\");", "index_2 (\"0.001, 0.01, 1e\");"),
                 "index_2 (\"0.001, 0.01, 1e\");");
  expectRejected(replaceOnce(text, "capacitance : 0.00171;", "capacitance : 0.00171x;"), "capacitance : 0.00171x;");
  expectRejected(replaceOnce(text, "      capacitance : 0.00171;\n", ""), "pin (\"A\")");
  expectRejected(replaceOnce(text, "\"0.031, 0.052, 0.241\", \\", "\"0.031, 0.052, 0.241\" \\"), "\"0.047, 0.069");

  std::cout << "current vectors with mismatched lengths, no reference_time or a broken grid\n";
  expectRejected(replaceOnce(text, "values (\"0.001, 0.2, 0.35, 0.12, 0.004\");", "values (\"0.001, 0.2, 0.35, 0.12\");"),
                 "values (\"0.001, 0.2, 0.35, 0.12\");");
  expectRejected(replaceOnce(text, "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125\");",
                             "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125, 0.14\");"),
                 "values (\"0.001, 0.2, 0.35, 0.12, 0.004\");");
  expectRejected(replaceOnce(text, "index_3 (\"0.1, 0.105, 0.11, 0.115, 0.125\");",
                             "index_3 (\"0.1, 0.11, 0.105, 0.115, 0.125\");"),
                 "index_3 (\"0.1, 0.11, 0.105");
  expectRejected(replaceOnce(text, "            " + firstVector + "\n", ""), "vector (case_current)");
  expectRejected(replaceOnce(text, firstVector, "reference_time : 0.1083x;"), "reference_time : 0.1083x;");
  expectRejected(replaceOnce(text, firstVector, "reference_time : ;"), "reference_time : ;");
  expectRejected(replaceAfter(text, firstVector, "index_1 (\"0.01\");", "index_1 (\"0.01, 0.1\");"),
                 "vector (case_current)");
  const std::string lastVector =
      "          vector (case_current) {\n"
      "            reference_time : 0.146;\n"
      "            index_1 (\"0.1\");\n"
      "            index_2 (\"0.01\");\n"
      "            index_3 (\"0.1, 0.14, 0.16, 0.19, 0.24\");\n"
      "            values (\"0.0005, 0.16, 0.3, 0.11, 0.004\");\n"
      "          }\n";
  expectRejected(replaceOnce(text, lastVector, ""), "output_current_rise ()");
  expectRejectedAt(replaceAfter(text, "reference_time : 0.146;", "index_2 (\"0.01\");", "index_2 (\"0.001\");"),
                   lineOf(text, "reference_time : 0.146;") - 1);
  expectRejected(replaceAfter(text, "reference_time : 0.146;", "index_2 (\"0.01\");", "index_2 (\"0.02\");"),
                 "output_current_rise ()");

  std::cout << "receiver capacitance and arcs with parts missing\n";
  const std::string lastReceiver =
      "        receiver_capacitance2_fall (case_receiver) {\n"
      "          index_1 (\"0.01, 0.1, 1\");\n"
      "          values (\"0.00171, 0.00176, 0.00179\");\n"
      "        }\n";
  expectRejected(replaceOnce(text, lastReceiver, ""), "receiver_capacitance ()");
  expectRejected(replaceOnce(text, "        related_pin : \"A\";\n        timing_sense", "        timing_sense"),
                 "timing ()");
  expectRejected(replaceOnce(text, "      direction : input;\n", ""), "pin (\"A\")");
  const size_t riseStart = text.find("        cell_rise (case_delay) {");
  const std::string riseBlock = text.substr(riseStart, text.find("        rise_transition") - riseStart);
  expectRejectedAt(replaceOnce(text, riseBlock, riseBlock + riseBlock),
                   lineOf(text, cellRise) + static_cast<int>(std::count(riseBlock.begin(), riseBlock.end(), '\n')));
}

TEST(LibertyReader, RejectsBrokenSyntax) {
  std::cout << "reading a library whose syntax is broken\n";
  const std::string text = liberty::readText(caseFolder + "reader_case.lib");
  expectRejected(replaceOnce(text, "timing_sense : positive_unate;", "timing_sense : positive_unate"),
                 "timing_sense : positive_unate");
  const std::string cut = text.substr(0, text.find("output_current_fall"));
  try {
    liberty::readLibraryText(cut, "reader_case.lib");
    ADD_FAILURE() << "no error for a truncated library";
  } catch (const Error& error) {
    std::cout << "  rejected: " << error.what() << "\n";
  }
}

// A rectangle of current from t1 to t2 after its reference time, integrated
// into its own load, is a ramp that reaches share f of its swing at t1 + f (t2 - t1)
double rectangleTimeAt(const liberty::CurrentVector& vector, double share) {
  return vector.time.front() - vector.referenceTime + share * (vector.time.back() - vector.time.front());
}

TEST(LibertyCcs, FollowsOwnIntegralAtGridPoint) {
  std::cout << "rectangles of current at the four grid points give their own ramps\n";
  const liberty::CcsTable table = rectangleTable();
  for (const liberty::CurrentVector& vector : table.vectors) {
    const liberty::Waveform waveform = liberty::ccsOutput(table, vector.slew, vector.load, 0.0);
    const double swing = vector.current.front() * (vector.time.back() - vector.time.front()) / vector.load;
    std::cout << "  " << vector.slew << " ns, " << vector.load << " pF: " << waveform.volts.back() << " V at "
              << waveform.time.back() << " ns, swing " << swing << " V\n";
    ASSERT_EQ(waveform.time.size(), 399u);
    for (size_t m = 0; m < waveform.time.size(); ++m) {
      double share = (m + 1) / 400.0;
      EXPECT_NEAR(waveform.volts[m], share * swing, 1e-12);
      EXPECT_NEAR(waveform.time[m], rectangleTimeAt(vector, share), 1e-12);
    }
  }

  std::cout << "a falling vector of eight points at a grid point, from 1.8 V\n";
  liberty::CcsTable falling = table;
  liberty::CurrentVector& own = falling.vectors[3];
  own.referenceTime = 0.31;
  own.time = {0.2, 0.26, 0.29, 0.31, 0.33, 0.36, 0.42, 0.55};
  own.current = {-0.001, -0.04, -0.19, -0.36, -0.31, -0.17, -0.05, -0.004};
  for (auto& vector : falling.vectors)
    for (double& current : vector.current) current = -std::abs(current);
  const liberty::Waveform waveform = liberty::ccsOutput(falling, 0.2, 0.02, 1.8);
  // Each sample must lie on the vector's own integral, which is exact between its points
  std::vector<double> cumulative(own.time.size(), 0);
  for (size_t m = 1; m < own.time.size(); ++m)
    cumulative[m] = cumulative[m - 1] + (own.time[m] - own.time[m - 1]) * (own.current[m - 1] + own.current[m]) / 2;
  auto volts = [&](double t) {
    double at = t + own.referenceTime;
    for (size_t m = 1; m < own.time.size(); ++m)
      if (at <= own.time[m]) {
        double step = at - own.time[m - 1];
        double slope = (own.current[m] - own.current[m - 1]) / (own.time[m] - own.time[m - 1]);
        return 1.8 + (cumulative[m - 1] + step * (own.current[m - 1] + (own.current[m - 1] + slope * step)) / 2) / 0.02;
      }
    return 1.8 + cumulative.back() / 0.02;
  };
  double worst = 0;
  for (size_t m = 0; m < waveform.time.size(); ++m) worst = std::max(worst, std::abs(waveform.volts[m] - volts(waveform.time[m])));
  std::cout << "  final " << waveform.volts.back() << " V, worst distance from the own integral " << worst << " V\n";
  EXPECT_LT(worst, 2e-4);
  EXPECT_NEAR(waveform.volts.back(), 1.8 + cumulative.back() / 0.02 * 399 / 400, 1e-12);
}

TEST(LibertyCcs, WeightsSwingAndTimesOffGrid) {
  const liberty::CcsTable table = rectangleTable();
  const struct {
    const char* label;
    double slew, load;
  } points[] = {
      {"inside the grid", 0.08, 0.007},
      {"on a slew, between loads", 0.2, 0.011},
  };
  for (const auto& point : points) {
    const std::vector<double> weights = cornerWeights(point.slew, point.load);
    const liberty::Waveform waveform = liberty::ccsOutput(table, point.slew, point.load, 0.1);
    double swing = 0;
    for (size_t k = 0; k < 4; ++k) swing += weights[k] * rectangleCharge(table.vectors[k]) / table.vectors[k].load;
    std::cout << "  " << point.label << " (" << point.slew << " ns, " << point.load << " pF): last sample "
              << waveform.volts.back() << " V, weighted swing gives " << 0.1 + swing * 399 / 400 << " V\n";
    for (size_t m = 0; m < waveform.time.size(); ++m) {
      double share = (m + 1) / 400.0, time = 0;
      for (size_t k = 0; k < 4; ++k) time += weights[k] * rectangleTimeAt(table.vectors[k], share);
      expectClose(waveform.volts[m], 0.1 + share * swing);
      EXPECT_NEAR(waveform.time[m], time, 1e-12);
    }
  }

  std::cout << "  vectors that each carry C * 1.8 V swing 1.8 V at any load\n";
  liberty::CcsTable charged = table;
  for (auto& vector : charged.vectors)
    vector.current.assign(2, vector.load * 1.8 / (vector.time.back() - vector.time.front()));
  for (double load : {0.002, 0.005, 0.013, 0.02}) {
    const liberty::Waveform waveform = liberty::ccsOutput(charged, 0.09, load, 0.0);
    std::cout << "    " << load << " pF: " << waveform.volts.back() << " V\n";
    expectClose(waveform.volts.back(), 1.8 * 399 / 400);
  }
}

TEST(LibertyCcs, AlignsReferenceTimes) {
  // Every vector is a rectangle from 0.1 ns to 0.3 ns after its own
  // reference_time, which differs between the four. Once shifted, all four
  // ramp over the same 0.1 to 0.3 ns, so the expected waveform ramps linearly
  // from 0.2 V at 0.1 ns to 0.2 V plus the weighted swing at 0.3 ns.
  std::cout << "combining four vectors with reference times 0.05, 0.12, 0.27 and 0.41 ns\n";
  liberty::CcsTable table;
  table.vectors.push_back(rectangle(0.02, 0.002, 0.05, 0.15, 0.35, 0.005));
  table.vectors.push_back(rectangle(0.02, 0.02, 0.12, 0.22, 0.42, 0.09));
  table.vectors.push_back(rectangle(0.2, 0.002, 0.27, 0.37, 0.57, 0.006));
  table.vectors.push_back(rectangle(0.2, 0.02, 0.41, 0.51, 0.71, 0.08));
  const double slew = 0.11;
  const double load = 0.0083;
  const std::vector<double> weights = cornerWeights(slew, load);
  double swing = 0;
  for (size_t k = 0; k < 4; ++k) swing += weights[k] * table.vectors[k].current.front() * 0.2 / table.vectors[k].load;

  const liberty::Waveform waveform = liberty::ccsOutput(table, slew, load, 0.2);
  ASSERT_EQ(waveform.time.size(), 399u);
  auto expected = [&](double t) { return 0.2 + swing * std::clamp(t - 0.1, 0.0, 0.2) / 0.2; };
  EXPECT_NEAR(waveform.time.front(), 0.1 + 0.2 / 400, 1e-12);
  EXPECT_NEAR(waveform.time.back(), 0.3 - 0.2 / 400, 1e-12);
  for (size_t m = 0; m < waveform.time.size(); ++m) EXPECT_NEAR(waveform.volts[m], expected(waveform.time[m]), 1e-9);
  std::cout << "  " << waveform.time[199] << " ns: " << waveform.volts[199] << " V, expected "
            << expected(waveform.time[199]) << " V\n";
}

TEST(LibertyCcs, RejectsBadInput) {
  std::cout << "calling ccsOutput with bad loads and broken tables\n";
  const liberty::CcsTable table = rectangleTable();
  EXPECT_THROW(liberty::ccsOutput(table, 0.1, 0.0, 0.0), Error);
  EXPECT_THROW(liberty::ccsOutput(table, 0.1, -0.001, 0.0), Error);
  EXPECT_THROW(liberty::ccsOutput(table, std::numeric_limits<double>::quiet_NaN(), 0.01, 0.0), Error);
  EXPECT_THROW(liberty::ccsOutput(table, 0.1, 0.01, std::numeric_limits<double>::infinity()), Error);
  EXPECT_THROW(liberty::ccsOutput(liberty::CcsTable{}, 0.1, 0.01, 0.0), Error);

  liberty::CcsTable oneSlew = table;
  oneSlew.vectors.resize(2);
  EXPECT_THROW(liberty::ccsOutput(oneSlew, 0.02, 0.01, 0.0), Error);

  liberty::CcsTable holed = table;
  holed.vectors[1].load = 0.03;
  EXPECT_THROW(liberty::ccsOutput(holed, 0.1, 0.01, 0.0), Error);

  liberty::CcsTable uneven = table;
  uneven.vectors[2].current.pop_back();
  EXPECT_THROW(liberty::ccsOutput(uneven, 0.1, 0.01, 0.0), Error);

  liberty::CcsTable backwards = table;
  std::swap(backwards.vectors[0].time[0], backwards.vectors[0].time[1]);
  EXPECT_THROW(liberty::ccsOutput(backwards, 0.1, 0.01, 0.0), Error);

  liberty::CcsTable doubled = table;
  doubled.vectors.push_back(doubled.vectors[0]);
  EXPECT_THROW(doubled.at(0.02, 0.002), Error);
  EXPECT_THROW(table.at(0.02, 0.003), Error);
  EXPECT_NO_THROW(table.at(0.02 * (1 + 1e-12), 0.002));
}

TEST(LibertyReader, ReadsWrittenHeader) {
  const std::filesystem::path kit = liberty::kitLiberty("sky130hd", "tt");
  std::cout << "writing the header read from " << kit << " and a cell of its own\n";
  const liberty::HeaderInfo header = liberty::readKitHeader(kit, {"sky130_fd_sc_hd__clkbuf_8"});
  const std::string text = liberty::writeLibraryHeader(header, "vorcc_reader_case") + writtenCell + "}\n";
  const liberty::LibraryModel library = liberty::readLibraryText(text, "written.lib");

  std::cout << "  units: " << library.timeUnitNs << " ns, " << library.capacitanceUnitPf << " pF, "
            << library.currentUnitMa << " mA\n";
  EXPECT_EQ(library.name, "vorcc_reader_case");
  EXPECT_DOUBLE_EQ(library.timeUnitNs, header.timeUnit.si() / 1e-9);
  EXPECT_DOUBLE_EQ(library.capacitanceUnitPf, header.capacitiveLoadUnit.si() / 1e-12);
  EXPECT_DOUBLE_EQ(library.currentUnitMa, header.currentUnit.si() / 1e-3);

  const double time = library.timeUnitNs;
  const double capacitance = library.capacitanceUnitPf;
  const liberty::CellModel& cell = library.cell("reader_case__buf_1");
  EXPECT_DOUBLE_EQ(cell.pin("A").capacitance, 0.00171 * capacitance);
  EXPECT_DOUBLE_EQ(cell.pin("A").receiver->c2Fall.values.back(), 0.00179 * capacitance);
  const liberty::TimingArc& arc = cell.arc("X", "A");
  EXPECT_DOUBLE_EQ(arc.cellRise->index2.back(), 0.05 * capacitance);
  EXPECT_DOUBLE_EQ(arc.cellRise->values[1][1], 0.395 * time);
  EXPECT_FALSE(arc.cellFall.has_value());
  EXPECT_EQ(arc.currentRise->slews().size(), 2u);
  EXPECT_DOUBLE_EQ(arc.currentRise->at(0.5 * time, 0.05 * capacitance).current[1], 0.3 * library.currentUnitMa);
}

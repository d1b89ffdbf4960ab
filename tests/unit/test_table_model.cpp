// Table model, unit and template tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include "common/error.h"
#include "liberty/parser.h"
#include "liberty/table_model.h"
#include "liberty/units.h"

using vorcc::Error;
namespace liberty = vorcc::liberty;

namespace {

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

}

TEST(TableModel, OffGridInBothAxesAndLastInterval) {
  // Corners all differ: v = 1 + 2x + 3y + 4xy is reproduced exactly by bilinear interpolation
  liberty::Table2 table;
  table.index1 = {0.01, 0.1, 1.0};
  table.index2 = {0.001, 0.01, 0.1};
  for (double x : table.index1) {
    std::vector<double> row;
    for (double y : table.index2) row.push_back(1 + 2 * x + 3 * y + 4 * x * y);
    table.values.push_back(row);
  }
  auto exact = [](double x, double y) { return 1 + 2 * x + 3 * y + 4 * x * y; };
  std::cout << "table: off-grid points, last interval and outside the grid\n";
  EXPECT_NEAR(table.lookup(0.05, 0.005), exact(0.05, 0.005), 1e-12);
  EXPECT_NEAR(table.lookup(0.5, 0.05), exact(0.5, 0.05), 1e-12);
  EXPECT_NEAR(table.lookup(0.5, 0.005), exact(0.5, 0.005), 1e-12);
  // Outside the grid the last interval is extrapolated linearly
  EXPECT_NEAR(table.lookup(2.0, 0.2), exact(2.0, 0.2), 1e-12);
  EXPECT_NEAR(table.lookup(0.001, 0.0005), exact(0.001, 0.0005), 1e-12);
}

TEST(TableModel, CurvedTableInterpolatesBetweenItsCorners) {
  liberty::Table2 table;
  table.index1 = {1, 2, 4};
  table.index2 = {10, 20};
  table.values = {{1, 2}, {3, 5}, {7, 11}};
  std::cout << "table: a cell whose four corners differ\n";
  // Midpoint of the last slew interval and the load interval: mean of 3, 5, 7, 11
  EXPECT_NEAR(table.lookup(3, 15), 6.5, 1e-12);
  EXPECT_NEAR(table.lookup(1.5, 12), 0.5 * 0.8 * 1 + 0.5 * 0.8 * 3 + 0.5 * 0.2 * 2 + 0.5 * 0.2 * 5, 1e-12);
}

TEST(TableModel, BadTablesFail) {
  liberty::Table2 table;
  table.index1 = {1, 1};
  table.index2 = {1, 2};
  table.values = {{1, 2}, {3, 4}};
  std::cout << "table: repeated index, short row, missing value\n";
  EXPECT_THROW(table.lookup(1, 1), Error);
  EXPECT_THROW(table.check(), Error);
  table.index1 = {1, 2};
  EXPECT_NO_THROW(table.check());
  table.values = {{1, 2}, {3}};
  EXPECT_THROW(table.lookup(1, 1), Error);
  EXPECT_THROW(table.check(), Error);
  table.values = {{1, 2}, {3, std::nan("")}};
  EXPECT_THROW(table.lookup(1, 1), Error);
  EXPECT_THROW(table.check(), Error);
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

TEST(TableModel, AscendingMeansStrictlyRising) {
  std::cout << "axes: rising, repeated, falling and not a number\n";
  EXPECT_TRUE(liberty::ascending({0.01, 0.5, 1.5}));
  EXPECT_TRUE(liberty::ascending({0.01}));
  EXPECT_FALSE(liberty::ascending({0.01, 0.01, 1.5}));
  EXPECT_FALSE(liberty::ascending({0.5, 0.01}));
  EXPECT_FALSE(liberty::ascending({0.01, std::nan(""), 1.5}));
}

TEST(LibertyUnits, ReadsEveryPrefixOfBothReaders) {
  std::cout << "units: prefixes from femto to mega, and the base of each\n";
  struct Case {
    const char* text;
    const char* base;
    int exponent;
    double si;
  };
  const Case cases[] = {{"1ns", "s", -9, 1e-9},         {"10ps", "s", -12, 1e-11},   {"1ff", "F", -15, 1e-15},
                        {"1pf", "F", -12, 1e-12},       {"100uA", "A", -6, 1e-4},    {"1mA", "A", -3, 1e-3},
                        {"1V", "V", 0, 1},              {"1nW", "W", -9, 1e-9},      {"1kohm", "ohm", 3, 1e3},
                        {"1Kohm", "ohm", 3, 1e3},       {"1Mohm", "ohm", 6, 1e6},    {" 1 ns ", "s", -9, 1e-9}};
  for (const Case& entry : cases) {
    const liberty::Unit unit = liberty::parseUnit(entry.text, entry.base);
    std::cout << "  '" << entry.text << "': " << unit.text() << ", 10^" << unit.exponent() << "\n";
    EXPECT_EQ(unit.exponent(), entry.exponent) << entry.text;
    EXPECT_EQ(unit.si(), entry.si) << entry.text;
  }
  for (const char* text : {"1xohm", "1ks2", "ns", "0ns", "-1ns", "1", "1mV"})
    EXPECT_THROW(liberty::parseUnit(text, "s"), Error) << text;
  EXPECT_THROW(liberty::parseUnit("1ns", "V"), Error);
}

TEST(LibertyUnits, FormatsToTheGivenDigits) {
  std::cout << "numbers: ten digits by default, seven for the cell files\n";
  EXPECT_EQ(liberty::formatNumber(1.234567891), "1.234567891");
  EXPECT_EQ(liberty::formatNumber(1.234567891, 7), "1.234568");
  EXPECT_EQ(liberty::formatNumber(0.0005), "0.0005");
  EXPECT_EQ(liberty::formatList({0.01, 1.5, 1e-5}), "0.01, 1.5, 1e-05");
  EXPECT_EQ(liberty::formatList({}), "");
}

TEST(LibertyTemplates, OneRuleFindsEveryTemplateKind) {
  const std::string text = R"(library (rule_case) {
  lu_table_template (delay) {
    variable_1 : input_net_transition;
  }
  power_lut_template (power) {
    variable_1 : input_transition_time;
  }
  output_current_template (current) {
    variable_1 : time;
  }
  lu_table_template (twice) {
    variable_1 : input_net_transition;
  }
  power_lut_template (twice) {
    variable_1 : input_transition_time;
  }
  cell (c) {
    cell_rise (delay) { }
    rise_power (power) { }
    vector (current) { }
    cell_fall (scalar) { }
    fall_power (missing) { }
    rise_transition (twice) { }
    fall_transition () { }
  }
}
)";
  std::cout << "templates: each kind found by name, scalar, missing, defined twice, unnamed\n";
  const liberty::Group library = liberty::parse(text, "rule_case.lib");
  const liberty::Group& cell = library.requireChild("cell", "c");
  auto table = [&cell](const char* type) { return *cell.children(type).at(0); };
  EXPECT_EQ(liberty::findTemplate(library, table("cell_rise"))->type, "lu_table_template");
  EXPECT_EQ(liberty::findTemplate(library, table("rise_power"))->type, "power_lut_template");
  EXPECT_EQ(liberty::findTemplate(library, table("vector"))->type, "output_current_template");
  EXPECT_EQ(liberty::findTemplate(library, table("cell_fall")), nullptr);
  EXPECT_THROW(liberty::findTemplate(library, table("fall_power")), Error);
  EXPECT_THROW(liberty::findTemplate(library, table("rise_transition")), Error);
  EXPECT_THROW(liberty::findTemplate(library, table("fall_transition")), Error);
}

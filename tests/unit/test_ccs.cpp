// CCS vectors and receiver capacitance against ngspice
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>

#include "characterise/characterise.h"
#include "characterise/measure.h"
#include "spice/hash.h"
#include "spice/runner.h"
#include "spice/template.h"

using namespace vorcc;
namespace fs = std::filesystem;

namespace {

// Characterises one kit cell from its schematic on a 2 by 2 grid
characterise::CellResult characteriseSmall(const std::string& cell, const fs::path& cells, const fs::path& folder,
                                          characterise::Grid grid) {
  fs::create_directories(folder / "netlists");
  fs::copy_file(vorcc::testing::kitSchematic(), folder / "netlists" / (cell + ".spice"), fs::copy_options::overwrite_existing);
  auto results = characterise::characterise({cell}, vorcc::testing::smallSettings(cells, folder, grid));
  if (results.size() != 1) throw std::runtime_error("expected one cell result");
  return results[0];
}

double chargeFrom(const characterise::OutputVector& vector, double fromNs) {
  return characterise::integrate(vector.time, vector.current, fromNs, vector.time.back());
}

}

// At the slowest slew and the smallest load an inverter's output is well
// through its swing when the input passes its midpoint. The vector starts
// after the ramp's start, where the output has come back from the input's
// coupling, and before the input's midpoint, and holds the load's charge; on
// the falling output the part after the input's midpoint alone misses it by
// more than half.
TEST(OutputCurrent, SlowestSlewSmallestLoadHoldsTheCharge) {
  fs::path folder = vorcc::testing::freshRunFolder();
  std::cout << "ccs: inv_1 at 1.5 ns and 0.5 fF\n";
  auto result = characteriseSmall("sky130_fd_sc_hd__inv_1", fs::path(VORCC_SOURCE_DIR) / "tests/cases/cells", folder,
                                  {{0.65, 1.5}, {0.0005, 0.002}});
  ASSERT_TRUE(result.failure.empty()) << result.failure;
  ASSERT_EQ(result.arcs.size(), 1u);
  const double vdd = 1.8;
  double worstLateMiss = 0;
  for (const auto* vectors : {&result.arcs[0].all.riseVectors, &result.arcs[0].all.fallVectors}) {
    const auto& vector = (*vectors)[1][0];
    ASSERT_NEAR(vector.slew, 1.5, 1e-12);
    ASSERT_NEAR(vector.load, 0.0005, 1e-12);
    double expected = vector.load * vdd * (vector.current[vector.current.size() / 2] > 0 ? 1 : -1);  // pC
    double whole = characterise::vectorCharge({vector.time, vector.current});
    double late = chargeFrom(vector, vector.referenceTime);
    std::cout << "ccs: charge " << whole << " pC of " << expected << ", after the input midpoint " << late << " pC\n";
    EXPECT_GE(vector.time.front(), 0.1);
    EXPECT_LT(vector.time.front(), vector.referenceTime);
    EXPECT_LE(vector.time.size(), 20u);
    EXPECT_NEAR(whole, expected, 0.01 * std::fabs(expected));
    worstLateMiss = std::max(worstLateMiss, std::fabs(late - expected) / std::fabs(expected));
  }
  // The falling output loses most of its charge before the input's midpoint
  EXPECT_GT(worstLateMiss, 0.5);
}

// Receiver capacitance at 0.65 ns against a second ngspice measurement: the
// pin is driven through a resistor from a step, and the linear capacitor with
// the same 0 to 50% time (C1) and 50% to 90% time (C2) behind that resistor
// is compared with Liberty's value of the same edge within 8%. At this slew
// C1 and C2 of clkbuf_8's A must differ between rise and fall by over 16% of
// the larger, twice that bound, so a swap fails, as does a factor of 2.
TEST(ReceiverCapacitance, MatchesResistorDrivenEdges) {
  fs::path folder = vorcc::testing::freshRunFolder();
  const std::string cell = "sky130_fd_sc_hd__clkbuf_8";
  std::cout << "receiver: product measurement on " << cell << "\n";
  auto result =
      characteriseSmall(cell, fs::path(VORCC_SOURCE_DIR) / "cells", folder, {{0.65, 1.0}, {0.0005, 0.002}});
  ASSERT_TRUE(result.failure.empty()) << result.failure;
  const auto& receiver = result.arcs.at(0).receiver;
  ASSERT_NEAR(receiver.slews.at(0), 0.65, 1e-12);
  double c1Rise = receiver.c1Rise[0], c1Fall = receiver.c1Fall[0];
  double c2Rise = receiver.c2Rise[0], c2Fall = receiver.c2Fall[0];
  std::cout << "receiver: C1 rise " << c1Rise * 1e3 << " fall " << c1Fall * 1e3 << ", C2 rise " << c2Rise * 1e3
            << " fall " << c2Fall * 1e3 << " fF\n";
  std::cout << "receiver: rise and fall differ by " << 100 * std::fabs(c1Rise - c1Fall) / std::max(c1Rise, c1Fall)
            << "% in C1 and " << 100 * std::fabs(c2Rise - c2Fall) / std::max(c2Rise, c2Fall) << "% in C2\n";
  const double bound = 0.08;
  ASSERT_GT(std::fabs(c1Rise - c1Fall), 2 * bound * std::max(c1Rise, c1Fall));
  ASSERT_GT(std::fabs(c2Rise - c2Fall), 2 * bound * std::max(c2Rise, c2Fall));

  // Second simulation: a step through a resistor sized for a 0.65 ns 20% to 80% time
  const double resistance = 110e3, vdd = 1.8;
  spice::Batch batch;
  batch.name = "resistor";
  batch.netlist = folder / "netlists" / (cell + ".spice");
  batch.circuit = "* receiver capacitance behind a resistor\n.include {{netlist}}\n{{params}}\n"
                  "Vstep drive 0 pwl(0 {v0} 100p {v0} 101p {v1})\nRdrive drive A " +
                  spice::spiceNumber(resistance) +
                  "\nVvpwr VPWR 0 1.8\nVvpb VPB 0 1.8\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
                  "Xdut A VGND VNB VPB VPWR X " + cell + "\nVload X Xload 0\nCload Xload 0 0.5f\n";
  for (bool rising : {true, false}) {
    spice::Point point;
    point.id = rising ? "rise" : "fall";
    point.params = {{"v0", rising ? 0 : vdd}, {"v1", rising ? vdd : 0}, {"tstep", 1e-12}, {"tstop", 6e-9}};
    point.vectors = {"v(A)"};
    batch.points.push_back(point);
  }
  batch.measure = [vdd](const spice::Point& point, const spice::Waveform& wave) {
    bool rising = point.id == "rise";
    const auto& pin = wave.column("v(A)");
    double start = 100.5e-12;
    double t50 = characterise::crossing(wave.time, pin, 0.5 * vdd, rising, start);
    double t90 = characterise::crossing(wave.time, pin, rising ? 0.9 * vdd : 0.1 * vdd, rising, t50);
    boost::json::object out;
    out["t50"] = t50 - start;
    out["t50_90"] = t90 - t50;
    return out;
  };
  spice::Runner runner(spice::ModelSetup::forCorner("tt"), fs::path(VORCC_SOURCE_DIR) / "decks", folder / "runs2",
                       folder / "cache2", 2);
  runner.run({&batch});
  double r1Rise = batch.results[0].at("t50").as_double() / (resistance * std::log(2.0)) * 1e12;
  double r1Fall = batch.results[1].at("t50").as_double() / (resistance * std::log(2.0)) * 1e12;
  double r2Rise = batch.results[0].at("t50_90").as_double() / (resistance * std::log(5.0)) * 1e12;
  double r2Fall = batch.results[1].at("t50_90").as_double() / (resistance * std::log(5.0)) * 1e12;
  std::cout << "receiver: resistor run C1 rise " << r1Rise * 1e3 << " fall " << r1Fall * 1e3 << ", C2 rise "
            << r2Rise * 1e3 << " fall " << r2Fall * 1e3 << " fF\n";

  EXPECT_NEAR(c1Rise, r1Rise, bound * r1Rise);
  EXPECT_NEAR(c1Fall, r1Fall, bound * r1Fall);
  EXPECT_NEAR(c2Rise, r2Rise, bound * r2Rise);
  EXPECT_NEAR(c2Fall, r2Fall, bound * r2Fall);
}

// A cell whose netlist names a model that does not exist fails alone, and the
// other cell of the run is still characterised
TEST(Characterise, OneBrokenCellFailsAlone) {
  fs::path folder = vorcc::testing::freshRunFolder();
  fs::create_directories(folder / "netlists");
  fs::copy_file(vorcc::testing::kitSchematic(), folder / "netlists" / "sky130_fd_sc_hd__inv_1.spice");
  std::string broken = vorcc::testing::kitSubckt("sky130_fd_sc_hd__clkbuf_8");
  size_t at = broken.find("sky130_fd_pr__nfet_01v8");
  ASSERT_NE(at, std::string::npos);
  broken.replace(at, std::string("sky130_fd_pr__nfet_01v8").size(), "sky130_fd_pr__nfet_nokit");
  spice::writeText(folder / "netlists" / "sky130_fd_sc_hd__clkbuf_8.spice", broken);
  std::cout << "characterise: inv_1 beside a clkbuf_8 with the model nfet_nokit\n";

  auto settings = vorcc::testing::smallSettings(fs::path(VORCC_SOURCE_DIR) / "tests/cases/cells", folder, {{0.05, 0.2}, {0.002, 0.01}});
  auto results = characterise::characterise({"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_8"}, settings);
  ASSERT_EQ(results.size(), 2u);
  std::cout << "characterise: inv_1 '" << results[0].failure << "', clkbuf_8 '" << results[1].failure << "'\n";
  EXPECT_TRUE(results[0].failure.empty());
  EXPECT_FALSE(results[0].arcs.empty());
  EXPECT_NE(results[1].failure.find("sky130_fd_sc_hd__clkbuf_8"), std::string::npos);
}

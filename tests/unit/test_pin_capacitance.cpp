// Pin capacitance against a second simulation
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

using vorcc::testing::freshRunFolder;
using vorcc::testing::kitLef;
using vorcc::testing::kitSchematic;

namespace {

const char* kCell = "sky130_fd_sc_hd__clkbuf_8";

}

// The product measures charge over swing on a ramp. The second method drives
// the pin through a 20 kohm resistor from a step and takes the charge from the
// resistor's voltage drop. Full-swing charge is a state function, so rise and
// fall agree with each other by construction and a swapped edge cannot show;
// each edge is still compared on its own, within 3%, which a factor of 2 misses.
TEST(PinCapacitance, MatchesResistorChargingRun) {
  fs::path folder = freshRunFolder();
  fs::create_directories(folder / "netlists");
  fs::copy_file(kitSchematic(), folder / "netlists" / (std::string(kCell) + ".spice"));

  auto settings = vorcc::testing::smallSettings(fs::path(VORCC_SOURCE_DIR) / "cells", folder, {{0.05, 0.2}, {0.002, 0.01}});
  settings.passes = 0;
  std::cout << "pin capacitance: product measurement on " << kCell << "\n";
  auto results = characterise::characterise({kCell}, settings);
  ASSERT_EQ(results.size(), 1u);
  ASSERT_TRUE(results[0].failure.empty()) << results[0].failure;
  ASSERT_TRUE(results[0].capacitance.count("A"));
  double productRise = results[0].capacitance.at("A").rise;
  double productFall = results[0].capacitance.at("A").fall;
  std::cout << "pin capacitance: product rise " << productRise * 1e3 << " fF, fall " << productFall * 1e3 << " fF\n";

  // Second simulation: a step through a resistor
  const double resistance = 20e3, vdd = settings.setup.vdd;
  spice::Batch batch;
  batch.name = "resistor";
  batch.netlist = folder / "netlists" / (std::string(kCell) + ".spice");
  batch.circuit =
      "* pin capacitance by resistor charging\n.include {{netlist}}\n{{params}}\n"
      "Vstep drive 0 pwl(0 {v0} 100p {v0} 110p {v1})\nRdrive drive A " + spice::spiceNumber(resistance) +
      "\nVvpwr VPWR 0 1.8\nVvpb VPB 0 1.8\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
      "Xdut A VGND VNB VPB VPWR X " + kCell + "\n";
  for (bool rising : {true, false}) {
    spice::Point point;
    point.id = rising ? "rise" : "fall";
    point.params = {{"v0", rising ? 0 : vdd}, {"v1", rising ? vdd : 0}, {"tstep", 1e-12}, {"tstop", 3e-9}};
    point.vectors = {"v(drive)", "v(A)"};
    batch.points.push_back(point);
  }
  batch.measure = [resistance](const spice::Point&, const spice::Waveform& wave) {
    const auto& drive = wave.column("v(drive)");
    const auto& pin = wave.column("v(A)");
    std::vector<double> current(drive.size());
    for (size_t i = 0; i < drive.size(); ++i) current[i] = (drive[i] - pin[i]) / resistance;
    boost::json::object result;
    result["charge"] = characterise::integrate(wave.time, current, wave.time.front(), wave.time.back());
    result["settled"] = std::fabs(drive.back() - pin.back());
    return result;
  };
  spice::Runner runner(settings.setup, settings.decks, folder / "runs2", folder / "cache2", 2);
  runner.run({&batch});
  double rise = batch.results[0].at("charge").as_double() / vdd * 1e12;
  double fall = -batch.results[1].at("charge").as_double() / vdd * 1e12;
  ASSERT_LT(batch.results[0].at("settled").as_double(), 1e-3);
  ASSERT_LT(batch.results[1].at("settled").as_double(), 1e-3);
  std::cout << "pin capacitance: resistor run rise " << rise * 1e3 << " fF, fall " << fall * 1e3 << " fF\n";

  EXPECT_NEAR(productRise, rise, 0.03 * rise);
  EXPECT_NEAR(productFall, fall, 0.03 * fall);
  EXPECT_GT(rise, 0.001);
}

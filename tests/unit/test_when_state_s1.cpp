// a221oi_1 C1 with every side input low
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>

#include "characterise/characterise.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "spice/hash.h"
#include "test_support.h"

using namespace vorcc;
namespace fs = std::filesystem;

namespace {

const std::string cellName = "sky130_fd_sc_hd__a221oi_1";

double ofBound(double model, double direct) { return std::fabs(model - direct) / std::max(0.05 * direct, 0.002); }

}

// The committed library's group for the state with A1, A2, B1 and B2 low must
// match a direct run of that state, and its default group the slowest state.
// The netlist is the extraction that the library was characterised on.
TEST(WhenStateS1, C1WithSideInputsLowMatchesItsGroup) {
  std::string missing = vorcc::testing::missingTools();
  ASSERT_TRUE(missing.empty()) << missing;
  fs::path source = VORCC_SOURCE_DIR;
  fs::path netlist = source / "build/extracted" / (cellName + ".spice");
  ASSERT_TRUE(fs::exists(netlist)) << netlist << " is missing; run make extract first";
  fs::path kit = fs::path(std::getenv("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" /
                 "sky130_fd_sc_hd__tt_025C_1v80.lib";

  // Read the committed cell file, a library of its own, and the kit's thresholds
  std::cout << "s1: reading lib/cells/tt/" << cellName << ".lib\n";
  auto header = liberty::readKitHeader(kit, {cellName});
  auto library = liberty::readLibrary(source / "lib/cells/tt" / (cellName + ".lib"));
  const auto& model = library.cell(cellName);

  // Simulate every state of C1 at 0.1 ns and 10 fF
  fs::path folder = vorcc::testing::freshRunFolder();
  characterise::Settings settings;
  settings.setup = spice::ModelSetup::forCorner("tt");
  settings.decks = source / "decks";
  settings.cells = source / "cells";
  settings.netlistFile = netlist;
  settings.runs = folder / "runs";
  settings.cache = folder / "cache";
  settings.jobs = 2;
  settings.thresholds = characterise::thresholdsOf(header);
  const double slew = 0.1, load = 0.01;
  auto direct = characterise::simulateArcs(cellName, "C1", "Y", {{slew, load}}, settings);
  ASSERT_EQ(direct.arcs.size(), 1u);
  const auto& arc = direct.arcs[0];
  size_t low = arc.states.size();
  for (size_t state = 0; state < arc.states.size(); ++state)
    if (characterise::whenString(arc.states[state]) == "!A1&!A2&!B1&!B2") low = state;
  ASSERT_LT(low, arc.states.size());
  auto lowRun = direct.slowest(0, {low}).at(0);
  auto slowestRun = direct.slowest(0, characterise::statesOfWhen(arc, "")).at(0);
  std::cout << "s1: Y rising, side inputs low " << lowRun.riseDelay * 1e3 << " ps, slowest state "
            << slowestRun.riseDelay * 1e3 << " ps\n";

  // Find the default group and the group whose when allows the state
  const liberty::TimingArc* defaultGroup = nullptr;
  const liberty::TimingArc* stateGroup = nullptr;
  for (const auto& timing : model.arcs) {
    if (timing.relatedPin != "C1" || timing.pin != "Y") continue;
    if (timing.when.empty()) {
      defaultGroup = &timing;
      continue;
    }
    auto states = characterise::statesOfWhen(arc, timing.when);
    if (std::find(states.begin(), states.end(), low) == states.end()) continue;
    EXPECT_EQ(stateGroup, nullptr) << "two groups allow the state: " << timing.when;
    stateGroup = &timing;
  }
  ASSERT_NE(defaultGroup, nullptr);
  ASSERT_NE(stateGroup, nullptr) << "no when group allows !A1&!A2&!B1&!B2";
  auto groupRun = direct.slowest(0, characterise::statesOfWhen(arc, stateGroup->when)).at(0);

  // Check both groups and both edges within 5% or 2 ps
  for (bool rising : {true, false}) {
    const char* edge = rising ? "rise" : "fall";
    const auto& groupTable = rising ? stateGroup->cellRise : stateGroup->cellFall;
    const auto& defaultTable = rising ? defaultGroup->cellRise : defaultGroup->cellFall;
    double group = groupTable->lookup(slew, load), fallback = defaultTable->lookup(slew, load);
    double groupDirect = rising ? groupRun.riseDelay : groupRun.fallDelay;
    double lowDirect = rising ? lowRun.riseDelay : lowRun.fallDelay;
    double slowestDirect = rising ? slowestRun.riseDelay : slowestRun.fallDelay;
    std::cout << "s1: cell_" << edge << " of \"" << stateGroup->when << "\" " << group * 1e3 << " ps against "
              << groupDirect * 1e3 << " ps (the state alone " << lowDirect * 1e3 << " ps), default " << fallback * 1e3
              << " ps against " << slowestDirect * 1e3 << " ps\n";
    EXPECT_LT(ofBound(group, groupDirect), 1.0) << edge;
    EXPECT_LT(ofBound(group, lowDirect), 1.0) << edge;
    EXPECT_LT(ofBound(fallback, slowestDirect), 1.0) << edge;
  }

  // Check the state is faster than the default allows, as the case needs
  EXPECT_GT(ofBound(defaultGroup->cellRise->lookup(slew, load), lowRun.riseDelay), 1.0);
  if (!HasFailure()) fs::remove_all(folder);
}

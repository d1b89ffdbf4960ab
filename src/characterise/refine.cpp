// Arc passes and grid refinement
#include "characterise/run.h"

namespace vorcc::characterise {

const TimingType timingTypes[] = {TimingType::combinational, TimingType::threeStateEnable,
                                  TimingType::threeStateDisable, TimingType::risingEdge, TimingType::clear};

struct ArcPoints {
  size_t cell, arc;
  std::vector<std::pair<double, double>> at;  // slew ns, load pF
  size_t first;                               // first point index in the batch
  size_t batch = 0;                           // which of the cell's batches
};

// Every case of each unfinished arc at its grid points and, when refining,
// its interval midpoints: one batch for each timing type, since each has its own circuit
static std::vector<Batch> arcBatches(const CellRun& run, size_t cell, int pass, const Settings& settings,
                                     std::vector<ArcPoints>& requests) {
  std::vector<Batch> batches;
  for (TimingType type : timingTypes) {
    Batch batch;
    batch.name = run.spec.name + "/arcs" + std::to_string(pass) + batchSuffix(type);
    batch.netlist = run.netlist;
    Owners owners;
    for (size_t a = 0; a < run.arcs.size(); ++a) {
      if (run.done[a] || run.arcs[a].type != type) continue;
      const Grid& grid = run.grids[a];
      ArcPoints request{cell, a, {}, batch.points.size(), batches.size()};
      for (double slew : grid.slews)
        for (double load : grid.loads) request.at.push_back({slew, load});
      for (size_t i = 0; i + 1 < grid.slews.size() && settings.refine; ++i)
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
          request.at.push_back({geometricMidpoint(grid.slews[i], grid.slews[i + 1]),
                                geometricMidpoint(grid.loads[j], grid.loads[j + 1])});
      for (size_t i = 0; i < grid.slews.size() && settings.refine; ++i)
        for (size_t j = 0; j + 1 < grid.loads.size(); ++j)
          request.at.push_back({grid.slews[i], geometricMidpoint(grid.loads[j], grid.loads[j + 1])});
      addArcPoints(batch, owners, run.spec, run.arcs[a], request.at, settings);
      requests.push_back(request);
    }
    if (batch.points.empty()) continue;
    batch.circuit = circuitOf(run.circuit, run.circuitEnable, run.circuitDisable, type);
    bool threeState = false;
    for (const auto& [arc, arcCase] : owners) threeState = threeState || outputOf(run.spec, arc->output).threeState;
    batch.measure = ownersMeasure(std::move(owners), batch.points, settings, run.spec);
    batch.measureKey = measureKeyOf(type, threeState, run.spec.outputs.size() > 1, settings.settledDrawW);
    batches.push_back(std::move(batch));
  }
  return batches;
}

// Checks each interval of an arc's default and when groups at its geometric
// midpoint and each load interval at every grid slew, then marks the arc done,
// fails the cell after the last pass, or splits the intervals that miss. A
// miss between grid slews splits the slew interval and a miss at a grid slew
// the load interval, because delay is close to linear in load and splitting
// both axes on every miss doubled the tables for nothing. A slew is judged
// against the slews of the states whose delays tie with the slowest one,
// since the slowest state can change across an interval, and two states whose
// delays cross can differ in slew by more than the bound.
static void refineArc(CellRun& run, size_t a, const PointValues& all, const std::vector<PointValues>& groupValues,
                      int pass, const Settings& settings) {
  const Arc& arc = run.arcs[a];
  Grid& grid = run.grids[a];
  ArcResult& result = run.results[a];
  std::vector<std::pair<const GroupTables*, const PointValues*>> checked = {{&result.all, &all}};
  for (size_t g = 0; g < result.groups.size(); ++g) checked.push_back({&result.groups[g], &groupValues.at(g)});

  // Share of the bound of every table at one point
  auto worstAt = [&](double slew, double load) {
    double worst = 0;
    for (const auto& [group, values] : checked) {
      const Slowest& s = values->at({slew, load});
      auto rise = tiedSlewsOf(s.riseStates, s.riseTransition, settings.share, settings.floorNs);
      auto fall = tiedSlewsOf(s.fallStates, s.fallTransition, settings.share, settings.floorNs);
      std::tuple<const Table&, double, double> checks[] = {
          {group->cellRise, s.riseDelay, s.riseDelay},
          {group->cellFall, s.fallDelay, s.fallDelay},
          {group->riseTransition, rise.first, rise.second},
          {group->fallTransition, fall.first, fall.second}};
      for (const auto& [table, low, high] : checks)
        worst = std::max(worst, outsideOfBound(table.lookup(slew, load), low, high, settings.share, settings.floorNs));
    }
    return worst;
  };

  std::set<size_t> splitSlew, splitLoad;
  double worst = 0;
  for (size_t i = 0; i + 1 < grid.slews.size() && settings.refine; ++i)
    for (size_t j = 0; j + 1 < grid.loads.size(); ++j) {
      double centre = worstAt(geometricMidpoint(grid.slews[i], grid.slews[i + 1]),
                              geometricMidpoint(grid.loads[j], grid.loads[j + 1]));
      worst = std::max(worst, centre);
      if (centre > 1) splitSlew.insert(i);
    }
  for (size_t i = 0; i < grid.slews.size() && settings.refine; ++i)
    for (size_t j = 0; j + 1 < grid.loads.size(); ++j) {
      double edge = worstAt(grid.slews[i], geometricMidpoint(grid.loads[j], grid.loads[j + 1]));
      worst = std::max(worst, edge);
      if (edge > 1) splitLoad.insert(j);
    }
  result.worstMidpointError = worst;
  if (splitSlew.empty() && splitLoad.empty()) {
    run.done[a] = true;
    return;
  }
  if (pass == settings.passes) {
    char buffer[240];
    std::snprintf(buffer, sizeof buffer, "%s: arc %s to %s (%s) still misses the midpoint bound after %d passes (%.2f of it)",
                  run.spec.name.c_str(), arc.pin.c_str(), arc.output.c_str(), senseName(arc.sense), settings.passes, worst);
    run.failure = buffer;
    return;
  }
  for (auto i = splitSlew.rbegin(); i != splitSlew.rend(); ++i) {
    double mid = geometricMidpoint(grid.slews[*i], grid.slews[*i + 1]);
    grid.slews.insert(grid.slews.begin() + *i + 1, mid);
    result.addedSlews.push_back(mid);
  }
  for (auto j = splitLoad.rbegin(); j != splitLoad.rend(); ++j) {
    double mid = geometricMidpoint(grid.loads[*j], grid.loads[*j + 1]);
    grid.loads.insert(grid.loads.begin() + *j + 1, mid);
    result.addedLoads.push_back(mid);
  }
}

// One pass over the arcs of every open cell; false when no arc is left to run
bool arcPass(spice::Runner& runner, std::vector<CellRun>& runs, int pass, const Settings& settings) {
  std::vector<std::vector<Batch>> batches(runs.size());
  std::vector<std::vector<ArcPoints>> requests(runs.size());
  for (size_t c = 0; c < runs.size(); ++c)
    if (runs[c].failure.empty()) batches[c] = arcBatches(runs[c], c, pass, settings, requests[c]);

  // Run the batches that hold points
  std::vector<Batch*> pending;
  for (auto& cell : batches)
    for (auto& batch : cell) pending.push_back(&batch);
  if (pending.empty()) return false;
  std::cerr << "characterise: arc pass " << pass << "\n";
  try {
    runner.run(pending);
  } catch (const std::exception& error) {
    // Points of the other cells have their results; go on with those
    failCells(runs, error.what());
  }

  // Fill and check each arc that ran
  for (size_t c = 0; c < runs.size(); ++c) {
    auto& run = runs[c];
    if (!run.failure.empty()) continue;
    for (const auto& batch : batches[c]) run.points += batch.points.size();
    try {
      for (auto& batch : batches[c]) internalEnergies(batch.results, run.draws);
    } catch (const std::exception& error) {
      run.failure = run.spec.name + ": " + error.what();
      continue;
    }
    for (const auto& request : requests[c]) {
      try {
        PointValues all;
        auto groupValues = fillArcGroups(run.results[request.arc], run.grids[request.arc],
                                         batches[c].at(request.batch).results, request.first, request.at, pass,
                                         settings, all);
        refineArc(run, request.arc, all, groupValues, pass, settings);
      } catch (const std::exception& error) {
        run.failure = run.spec.name + ": " + error.what();
        break;
      }
    }
  }
  return true;
}

}

// Slowest cases, state tables and when groups
#include "characterise/run.h"

namespace vorcc::characterise {

bool statesClose(const std::vector<double>& a, const std::vector<double>& b, double share, double floor) {
  if (a.size() != b.size() || a.empty()) throw Error("merge: two states have different or no table entries");
  for (size_t k = 0; k < a.size(); ++k) {
    if (!std::isfinite(a[k]) || !std::isfinite(b[k])) throw Error("merge: a table entry is not finite");
    if (std::fabs(a[k] - b[k]) > std::max(share * std::max(std::fabs(a[k]), std::fabs(b[k])), floor)) return false;
  }
  return true;
}

std::vector<std::vector<size_t>> mergeStates(const std::vector<std::vector<double>>& entries, double share,
                                             double floor) {
  std::vector<std::vector<size_t>> groups;
  for (size_t state = 0; state < entries.size(); ++state) {
    bool placed = false;
    for (auto& group : groups) {
      bool close = true;
      for (size_t member : group) close = close && statesClose(entries[member], entries[state], share, floor);
      if (close) {
        group.push_back(state);
        placed = true;
        break;
      }
    }
    if (!placed) groups.push_back({state});
  }
  return groups;
}

static OutputVector vectorOf(const boost::json::object& result) {
  OutputVector vector;
  vector.referenceTime = result.at("reference_time").as_double() * 1e9;
  for (const auto& t : result.at("vector_time").as_array()) vector.time.push_back(t.to_number<double>() * 1e9);
  for (const auto& i : result.at("vector_current").as_array()) vector.current.push_back(i.to_number<double>() * 1e3);
  return vector;
}

// The tied states' slews of an output edge, or its own zero entry for an edge that a clear never makes
std::pair<double, double> tiedSlewsOf(const std::vector<std::pair<double, double>>& states, double entry,
                                             double share, double floor) {
  if (states.empty()) return {entry, entry};
  return tiedSlews(states, share, floor);
}

std::map<std::pair<double, double>, Slowest> collect(const Arc& arc, const std::vector<boost::json::object>& results,
                                                     size_t first, const std::vector<std::pair<double, double>>& at,
                                                     const std::vector<size_t>& states) {
  checkStates(arc, states);
  std::vector<bool> member(arc.states.size(), false);
  for (size_t state : states) member[state] = true;
  size_t cases = arc.cases.size();
  std::string name = "arc " + arc.pin + " to " + arc.output + " (" + senseName(arc.sense) + ")";
  if (first + at.size() * cases > results.size()) throw Error(name + ": fewer results than points");

  // Read one figure of a case, failing on a missing one
  auto figure = [&](size_t p, size_t c, const char* key) {
    const auto& result = results[first + p * cases + c];
    const auto* value = result.if_contains(key);
    if (!value || !value->is_number())
      throw Error(name + ": no " + key + " for state " + whenString(arc.cases[c].side) + " at slew " +
                  std::to_string(at[p].first) + " ns, load " + std::to_string(at[p].second) + " pF");
    return value->to_number<double>();
  };

  // Direct runs of the timing alone carry no energy, since they have no leakage runs
  auto energyOf = [&](size_t p, size_t c) {
    return results[first + p * cases + c].contains("energy") ? figure(p, c, "energy") * 1e12 : std::nan("");
  };

  std::map<std::pair<double, double>, Slowest> out;
  for (size_t p = 0; p < at.size(); ++p) {
    std::vector<double> rise, fall, inputRise, inputFall;
    std::vector<size_t> riseIndex, fallIndex, inputRiseIndex, inputFallIndex;
    Slowest& entry = out[at[p]];
    entry.caseEnergy.assign(cases, std::nan(""));
    for (size_t c = 0; c < cases; ++c) {
      if (!member[arc.cases[c].state]) continue;
      entry.caseEnergy[c] = energyOf(p, c);
      double delay = figure(p, c, "delay");
      (arc.cases[c].outputRising ? entry.riseStates : entry.fallStates)
          .push_back({delay * 1e9, figure(p, c, "transition") * 1e9});
      (arc.cases[c].outputRising ? rise : fall).push_back(delay);
      (arc.cases[c].outputRising ? riseIndex : fallIndex).push_back(c);
      (arc.cases[c].inputRising ? inputRise : inputFall).push_back(delay);
      (arc.cases[c].inputRising ? inputRiseIndex : inputFallIndex).push_back(c);
    }
    // A clear moves its output one way only; every other group gives both edges
    if ((rise.empty() && arcRises(arc)) || (fall.empty() && arcFalls(arc)) || (rise.empty() && fall.empty()))
      throw Error(name + ": the states of a group do not give both output edges");
    // Take each output edge's figures from its slowest case
    auto take = [&](const std::vector<double>& delays, const std::vector<size_t>& index, double& delay,
                    double& transition, double& power, int& slowestCase, OutputVector& vector) {
      if (delays.empty()) return;
      size_t c = index[slowest(delays)];
      delay = figure(p, c, "delay") * 1e9;
      transition = figure(p, c, "transition") * 1e9;
      power = energyOf(p, c);
      slowestCase = int(c);
      // A released output has no vector, and an enable or disable arc has one input edge
      if (results[first + p * cases + c].contains("vector_time")) vector = vectorOf(results[first + p * cases + c]);
    };
    take(rise, riseIndex, entry.riseDelay, entry.riseTransition, entry.risePower, entry.riseCase, entry.riseVector);
    take(fall, fallIndex, entry.fallDelay, entry.fallTransition, entry.fallPower, entry.fallCase, entry.fallVector);
    if (!inputRise.empty()) {
      size_t inRise = inputRiseIndex[slowest(inputRise)];
      entry.c1InputRise = figure(p, inRise, "c1") * 1e12;
      entry.c2InputRise = figure(p, inRise, "c2") * 1e12;
    }
    if (!inputFall.empty()) {
      size_t inFall = inputFallIndex[slowest(inputFall)];
      entry.c1InputFall = figure(p, inFall, "c1") * 1e12;
      entry.c2InputFall = figure(p, inFall, "c2") * 1e12;
    }
  }
  return out;
}

static Table makeTable(const Grid& grid) {
  Table table;
  table.index1 = grid.slews;
  table.index2 = grid.loads;
  table.values.assign(grid.slews.size(), std::vector<double>(grid.loads.size(), 0));
  return table;
}

// Fills a group's tables with the slowest of its states at each grid point
static void fillGroup(GroupTables& group, const Grid& grid, const PointValues& values, bool vectors) {
  group.cellRise = group.cellFall = group.riseTransition = group.fallTransition = makeTable(grid);
  group.riseCase.assign(grid.slews.size(), std::vector<int>(grid.loads.size(), 0));
  group.fallCase = group.riseCase;
  group.riseVectors.clear();
  group.fallVectors.clear();
  if (vectors) {
    group.riseVectors.assign(grid.slews.size(), std::vector<OutputVector>(grid.loads.size()));
    group.fallVectors = group.riseVectors;
  }
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      const Slowest& s = values.at({grid.slews[i], grid.loads[j]});
      group.cellRise.values[i][j] = s.riseDelay;
      group.riseTransition.values[i][j] = s.riseTransition;
      group.cellFall.values[i][j] = s.fallDelay;
      group.fallTransition.values[i][j] = s.fallTransition;
      group.riseCase[i][j] = s.riseCase;
      group.fallCase[i][j] = s.fallCase;
      if (!vectors) continue;
      group.riseVectors[i][j] = s.riseVector;
      group.fallVectors[i][j] = s.fallVector;
      group.riseVectors[i][j].slew = group.fallVectors[i][j].slew = grid.slews[i];
      group.riseVectors[i][j].load = group.fallVectors[i][j].load = grid.loads[j];
    }
}

// Shares an event that moves several outputs between their groups. Each
// holds the event's energy at its own load less (n - 1)/n of its energy with
// every output at the smallest load, so that the n groups of one event add up
// to its energy when each output's load adds its own part.
static double sharedEnergy(const Arc& arc, const Grid& grid, const PointValues& values, size_t slew, int arcCase,
                           double power, double sideLoadPf) {
  size_t moved = arc.cases.at(arcCase).outputsMoved;
  if (moved < 2) return power;
  if (std::fabs(grid.loads.front() - sideLoadPf) > 1e-12)
    throw Error("arc " + arc.pin + " to " + arc.output + ": its smallest load index " +
                std::to_string(grid.loads.front()) + " pF is not the load of the other outputs it moves, " +
                std::to_string(sideLoadPf) + " pF");
  double base = values.at({grid.slews[slew], grid.loads.front()}).caseEnergy.at(arcCase);
  if (!std::isfinite(base)) throw Error("arc " + arc.pin + " to " + arc.output + ": no energy at the smallest load");
  return power - (moved - 1.0) / moved * base;
}

// Internal power of the slowest case of each output edge at each grid point
static std::pair<Table, Table> powerTables(const Arc& arc, const Grid& grid, const PointValues& values,
                                           double sideLoadPf) {
  Table rise = makeTable(grid), fall = makeTable(grid);
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      const Slowest& s = values.at({grid.slews[i], grid.loads[j]});
      rise.values[i][j] =
          s.riseStates.empty() ? s.risePower : sharedEnergy(arc, grid, values, i, s.riseCase, s.risePower, sideLoadPf);
      fall.values[i][j] =
          s.fallStates.empty() ? s.fallPower : sharedEnergy(arc, grid, values, i, s.fallCase, s.fallPower, sideLoadPf);
    }
  return {rise, fall};
}

// Fills an arc's default tables with the slowest of every state at each grid point
static void fillArc(ArcResult& result, const Grid& grid, const PointValues& values, int pass, double sideLoadPf) {
  result.all.states = statesOfWhen(result.arc, "");
  fillGroup(result.all, grid, values, true);
  std::tie(result.risePower, result.fallPower) = powerTables(result.arc, grid, values, sideLoadPf);
  result.receiver = ReceiverTables{grid.slews, {}, {}, {}, {}};
  for (size_t i = 0; i < grid.slews.size(); ++i)
    for (size_t j = 0; j < grid.loads.size(); ++j) {
      const Slowest& s = values.at({grid.slews[i], grid.loads[j]});
      // Receiver capacitance at the smallest load, in the slowest state of each input edge
      if (j == 0) {
        result.receiver.c1Rise.push_back(s.c1InputRise);
        result.receiver.c2Rise.push_back(s.c2InputRise);
        result.receiver.c1Fall.push_back(s.c1InputFall);
        result.receiver.c2Fall.push_back(s.c2InputFall);
      }
    }
  result.passes = pass;
}

// Delay and transition entries of a group in one list, for merging
static std::vector<double> entriesOf(const GroupTables& group) {
  std::vector<double> out;
  for (const Table* table : {&group.cellRise, &group.cellFall, &group.riseTransition, &group.fallTransition})
    for (const auto& row : table->values) out.insert(out.end(), row.begin(), row.end());
  return out;
}

// Fills the default tables, each state's own tables, and the when groups of
// states merged within half the bound; returns the values of each group in
// the order of result.groups
std::vector<PointValues> fillArcGroups(ArcResult& result, const Grid& grid,
                                              const std::vector<boost::json::object>& results, size_t first,
                                              const std::vector<std::pair<double, double>>& at, int pass,
                                              const Settings& settings, PointValues& all) {
  const Arc& arc = result.arc;
  all = collect(arc, results, first, at, statesOfWhen(arc, ""));
  fillArc(result, grid, all, pass, settings.sideOutputLoadPf);

  // Each case of a clear alone, since a flip-flop's clear in one side
  // state can draw half as much again as in another (sdfrtp_1's RESET_B
  // falling, 41.8 fJ with CLK high against 27.3 fJ with CLK low), and all its
  // cases share one state
  result.casePower.clear();
  if (arc.type == TimingType::clear && arc.cases.size() > 1)
    for (size_t c = 0; c < arc.cases.size(); ++c) {
      Table rise = makeTable(grid), fall = makeTable(grid);
      for (size_t i = 0; i < grid.slews.size(); ++i)
        for (size_t j = 0; j < grid.loads.size(); ++j) {
          double energy = all.at({grid.slews[i], grid.loads[j]}).caseEnergy.at(c);
          (arc.cases[c].outputRising ? rise : fall).values[i][j] = energy;
        }
      result.casePower.push_back({rise, fall});
    }

  // Each state alone
  std::vector<PointValues> stateValues;
  std::vector<std::vector<double>> entries;
  result.stateTables.clear();
  result.statePower.clear();
  for (size_t state = 0; state < arc.states.size(); ++state) {
    stateValues.push_back(collect(arc, results, first, at, {state}));
    result.statePower.push_back(powerTables(arc, grid, stateValues.back(), settings.sideOutputLoadPf));
    GroupTables tables;
    tables.states = {state};
    fillGroup(tables, grid, stateValues.back(), false);
    entries.push_back(entriesOf(tables));
    result.stateTables.push_back(std::move(tables));
  }

  // when groups of merged states
  std::vector<PointValues> groupValues;
  result.groups.clear();
  if (arc.states.size() < 2) return groupValues;
  for (const auto& members : mergeStates(entries, settings.share, settings.floorNs)) {
    groupValues.push_back(members.size() == 1 ? stateValues[members[0]] : collect(arc, results, first, at, members));
    GroupTables group;
    group.states = members;
    fillGroup(group, grid, groupValues.back(), true);
    result.groups.push_back(std::move(group));
  }
  return groupValues;
}

}

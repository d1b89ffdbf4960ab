// Liberty cell from a result
#include "characterise/run.h"

namespace vorcc::characterise {

// Output current vectors in the grid's row order
static liberty::CcsTable currentTable(const std::vector<std::vector<OutputVector>>& vectors) {
  liberty::CcsTable table;
  for (const auto& row : vectors) table.vectors.insert(table.vectors.end(), row.begin(), row.end());
  return table;
}

void requireOutputCapacitance(const liberty::ArcData& data, const std::string& where) {
  for (const auto& [vectors, capacitance, edge] :
       {std::tuple{&data.currentRise, &data.outputCapacitanceRise, "rise"},
        std::tuple{&data.currentFall, &data.outputCapacitanceFall, "fall"}})
    if (!vectors->vectors.empty() && !(capacitance->has_value() && std::isfinite(**capacitance) && **capacitance > 0))
      throw Error(where + " carries output_current_" + edge + " without a positive C_out of that edge");
}

liberty::CellData libertyCell(const CellResult& result) {
  if (!result.failure.empty()) throw Error(result.spec.name + ": not written, " + result.failure);
  liberty::CellData cell;
  cell.name = result.spec.name;
  cell.area = result.spec.areaUm2;
  for (const auto& state : result.leakage) cell.leakage.push_back({whenString(state.inputs), state.power});

  // Inputs, each with the receiver capacitance of the first arc that makes
  // that input edge (an enable gives one edge of its pin, a disable the other)
  auto finite = [](const std::vector<double>& values) {
    return !values.empty() && std::all_of(values.begin(), values.end(), [](double v) { return std::isfinite(v); });
  };
  for (const auto& pin : result.spec.inputs) {
    const PinCapacitance& capacitance = result.capacitance.at(pin);
    liberty::InputPinData input{pin, capacitance.rise, capacitance.fall, std::nullopt};
    std::optional<liberty::Table1> c1Rise, c1Fall, c2Rise, c2Fall;
    bool any = false;
    for (const auto& arc : result.arcs) {
      if (arc.arc.pin != pin) continue;
      any = true;
      const ReceiverTables& tables = arc.receiver;
      if (!c1Rise && finite(tables.c1Rise) && finite(tables.c2Rise)) {
        c1Rise = liberty::Table1{tables.slews, tables.c1Rise};
        c2Rise = liberty::Table1{tables.slews, tables.c2Rise};
      }
      if (!c1Fall && finite(tables.c1Fall) && finite(tables.c2Fall)) {
        c1Fall = liberty::Table1{tables.slews, tables.c1Fall};
        c2Fall = liberty::Table1{tables.slews, tables.c2Fall};
      }
    }
    // A flip-flop input takes an edge that no arc makes from its runs alone
    auto alone = result.inputRuns.find(pin);
    if (alone != result.inputRuns.end()) {
      const ReceiverTables& tables = alone->second.receiver;
      if (!c1Rise) c1Rise = liberty::Table1{tables.slews, tables.c1Rise};
      if (!c2Rise) c2Rise = liberty::Table1{tables.slews, tables.c2Rise};
      if (!c1Fall) c1Fall = liberty::Table1{tables.slews, tables.c1Fall};
      if (!c2Fall) c2Fall = liberty::Table1{tables.slews, tables.c2Fall};
      any = true;
      input.power.push_back({"", liberty::Table1{tables.slews, alone->second.risePower},
                             liberty::Table1{tables.slews, alone->second.fallPower}});
    }
    if (any && (!c1Rise || !c1Fall))
      throw Error(result.spec.name + ": no arc of " + pin + " gives its receiver capacitance on both input edges");
    if (any) input.receiver = liberty::ReceiverCapacitance{*c1Rise, *c1Fall, *c2Rise, *c2Fall};
    input.clock = result.spec.ff && result.spec.ff->clockedOn == pin;

    // Timing checks of the pin, rise and fall tables of one type in one group
    for (const auto& check : result.constraints) {
      if (check.spec.pin != pin || !check.failure.empty()) continue;
      auto group = std::find_if(input.constraints.begin(), input.constraints.end(), [&](const liberty::ConstraintData& data) {
        return data.timingType == check.spec.type && data.relatedPin == check.spec.related;
      });
      if (group == input.constraints.end()) {
        input.constraints.push_back({check.spec.related, check.spec.type, check.spec.when, check.spec.sdfCond, {}, {}, {}, {}});
        group = input.constraints.end() - 1;
      }
      if (check.spec.type == "min_pulse_width") {
        liberty::Table1 table{check.grid.pin, check.values.at(0)};
        (check.spec.rising ? group->risePulse : group->fallPulse) = table;
      } else {
        liberty::Table2 table{check.grid.related, check.grid.pin, check.values};
        (check.spec.rising ? group->riseConstraint : group->fallConstraint) = table;
      }
    }
    cell.inputs.push_back(std::move(input));
  }

  // Outputs with their arcs: each sense's default group, then its when groups
  for (const auto& output : result.spec.outputs) {
    liberty::OutputPinData pin;
    pin.name = output.name;
    pin.function = output.function.text();
    if (output.threeState) {
      pin.threeState = output.threeState->text();
      const PinCapacitance& off = result.capacitance.at(output.name);
      pin.riseCapacitance = off.rise;
      pin.fallCapacitance = off.fall;
    }
    for (const auto& arc : result.arcs) {
      if (arc.arc.output != output.name) continue;
      bool released = arc.arc.type == TimingType::threeStateDisable;
      auto group = [&](const GroupTables& tables) {
        liberty::ArcData data;
        data.rise = arcRises(arc.arc);
        data.fall = arcFalls(arc.arc);
        data.relatedPin = arc.arc.pin;
        data.timingSense = senseName(arc.arc.sense);
        data.timingType = timingTypeName(arc.arc.type);
        data.cellRise = tables.cellRise;
        data.cellFall = tables.cellFall;
        // A disable has no transition and no vector, since the output floats
        if (!released) {
          data.riseTransition = tables.riseTransition;
          data.fallTransition = tables.fallTransition;
          data.currentRise = currentTable(tables.riseVectors);
          data.currentFall = currentTable(tables.fallVectors);
          data.outputCapacitanceRise = tables.outputCapacitanceRise;
          data.outputCapacitanceFall = tables.outputCapacitanceFall;
        }
        // A clear writes only the edge it makes
        if (!data.rise) data.cellRise = data.riseTransition = {}, data.currentRise = {};
        if (!data.fall) data.cellFall = data.fallTransition = {}, data.currentFall = {};
        if (!data.rise) data.outputCapacitanceRise.reset();
        if (!data.fall) data.outputCapacitanceFall.reset();

        requireOutputCapacitance(data, result.spec.name + ": a timing group of " + arc.arc.pin + " to " + output.name);
        return data;
      };
      pin.arcs.push_back(group(arc.all));
      for (const auto& tables : arc.groups) {
        liberty::ArcData conditional = group(tables);
        conditional.when = groupWhen(arc.arc, tables.states);
        conditional.sdfCond = groupSdfCond(arc.arc, tables.states);
        pin.arcs.push_back(std::move(conditional));
      }
      if (arc.arc.type == TimingType::threeStateEnable) continue;

      // Internal power of a three-state pin pair: one group per side state,
      // its rise from the edge that raises the output or lets it go from low
      // (0 to Z) and its fall from the other, so that both edges of the pin count
      if (released) {
        const ArcResult* enable = nullptr;
        for (const auto& other : result.arcs)
          if (other.arc.pin == arc.arc.pin && other.arc.output == output.name &&
              other.arc.type == TimingType::threeStateEnable)
            enable = &other;
        if (!enable) throw Error(result.spec.name + ": a disable of " + arc.arc.pin + " without its enable");
        for (const auto& enableCase : enable->arc.cases) {
          liberty::PowerData power;
          power.relatedPin = arc.arc.pin;
          power.when = whenString(enableCase.side);
          bool matched = std::any_of(arc.arc.cases.begin(), arc.arc.cases.end(),
                                     [&](const ArcCase& candidate) { return candidate.side == enableCase.side; });
          if (!matched || power.when.empty())
            throw Error(result.spec.name + ": enable and disable of " + arc.arc.pin + " differ in side states");
          power.risePower = enableCase.outputRising ? enable->risePower : arc.risePower;
          power.fallPower = enableCase.outputRising ? arc.fallPower : enable->fallPower;
          pin.power.push_back(std::move(power));
        }
        continue;
      }

      // One internal_power group of the pin pair, holding only the edges the arc makes
      auto powerGroup = [&](const std::string& when, const std::pair<Table, Table>& tables) {
        liberty::PowerData power;
        power.relatedPin = arc.arc.pin;
        power.when = when;
        std::tie(power.risePower, power.fallPower) = tables;
        power.rise = arcRises(arc.arc);
        power.fall = arcFalls(arc.arc);
        if (!power.rise) power.risePower = {};
        if (!power.fall) power.fallPower = {};
        pin.power.push_back(std::move(power));
      };

      // Internal power of each side state, under its own when, because the
      // states of one pin pair can differ by a factor of four in energy
      if (arc.arc.type == TimingType::combinational && arc.arc.states.size() > 1) {
        if (arc.statePower.size() != arc.arc.states.size())
          throw Error(result.spec.name + ": " + arc.arc.pin + " to " + output.name + " lacks a state's power");
        for (size_t state = 0; state < arc.arc.states.size(); ++state)
          powerGroup(whenString(arc.arc.states[state]), arc.statePower[state]);
        continue;
      }

      // Internal power of each side state of a clear, under its own when
      if (!arc.casePower.empty()) {
        if (arc.casePower.size() != arc.arc.cases.size())
          throw Error(result.spec.name + ": " + arc.arc.pin + " to " + output.name + " lacks a case's power");
        for (size_t c = 0; c < arc.arc.cases.size(); ++c) {
          std::string when = whenString(arc.arc.cases[c].side);
          if (when.empty()) throw Error(result.spec.name + ": a clear of " + arc.arc.pin + " in no side state");
          powerGroup(when, arc.casePower[c]);
        }
        continue;
      }

      // Internal power of the slowest case; a pin pair of two senses gives each its states
      size_t senses = 0;
      for (const auto& other : result.arcs)
        if (other.arc.pin == arc.arc.pin && other.arc.output == output.name) ++senses;
      powerGroup(senses > 1 ? groupWhen(arc.arc, arc.all.states) : "", {arc.risePower, arc.fallPower});
    }
    cell.outputs.push_back(std::move(pin));
  }
  if (result.spec.ff) {
    const FlipFlop& ff = *result.spec.ff;
    cell.ff = liberty::FlipFlopData{ff.state, ff.stateNegated, ff.clockedOn, ff.nextState->text(),
                                    ff.clear ? ff.clear->text() : "", ""};
  }
  return cell;
}

}

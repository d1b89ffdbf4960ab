// Stage circuit
#include "stage/circuit.h"

#include <cmath>
#include <numeric>
#include <string>
#include <utility>

#include "common/error.h"

namespace vorcc::stage {

Circuit::Circuit(parasitics::Network network) : network_(std::move(network)) {
  if (network_.nodes.empty()) throw Error("stage: net " + network_.name + " has no nodes");

  for (size_t i = 0; i < network_.resistors.size(); ++i) {
    const auto& resistor = network_.resistors[i];
    checkNode(resistor.a, "a resistor");
    checkNode(resistor.b, "a resistor");
    if (!(resistor.ohms > 0) || !std::isfinite(resistor.ohms))
      throw Error("stage: resistor " + std::to_string(i) + " of net " + network_.name +
                  " needs a positive resistance");
  }

  // Network capacitors may be zero, as an extraction can write them
  for (size_t i = 0; i < network_.capacitors.size(); ++i) {
    const auto& capacitor = network_.capacitors[i];
    checkNode(capacitor.node, "a capacitor");
    if (!(capacitor.farads >= 0) || !std::isfinite(capacitor.farads))
      throw Error("stage: capacitor " + std::to_string(i) + " of net " + network_.name +
                  " has a negative capacitance or none that is a number");
  }

  for (const auto& pin : network_.pins) checkNode(pin.node, "a pin");
  if (!network_.pins.empty() && network_.driver >= network_.pins.size())
    throw Error("stage: the driver of net " + network_.name + " is not one of its pins");
}

void Circuit::checkNode(size_t node, const char* what) const {
  if (node >= network_.nodes.size())
    throw Error(std::string("stage: ") + what + " of net " + network_.name + " names node " + std::to_string(node) +
                ", past its " + std::to_string(network_.nodes.size()) + " nodes");
}

void Circuit::addCapacitor(size_t node, double farads) {
  checkNode(node, "an added capacitor");
  if (!(farads > 0) || !std::isfinite(farads))
    throw Error("stage: an added capacitor at node " + std::to_string(node) + " needs a positive capacitance");
  capacitors_.push_back({node, farads});
}

void Circuit::addSource(std::shared_ptr<Source> source) {
  if (!source) throw Error("stage: a source is missing");
  checkNode(source->node(), "a source");
  sources_.push_back(std::move(source));
}

std::vector<double> Circuit::nodeCapacitance() const {
  std::vector<double> farads(nodes(), 0.0);
  for (const auto& capacitor : network_.capacitors) farads[capacitor.node] += capacitor.farads;
  for (const auto& capacitor : capacitors_) farads[capacitor.node] += capacitor.farads;
  for (const auto& source : sources_) {
    double own = source->capacitance();
    if (!(own >= 0) || !std::isfinite(own))
      throw Error("stage: a source at node " + std::to_string(source->node()) +
                  " has a negative capacitance or none that is a number");
    farads[source->node()] += own;
  }
  return farads;
}

void Circuit::checkCapacitance() const {
  // Join the nodes that resistors connect
  std::vector<size_t> root(nodes());
  std::iota(root.begin(), root.end(), 0);
  auto find = [&root](size_t node) {
    while (root[node] != node) node = root[node] = root[root[node]];
    return node;
  };
  for (const auto& resistor : network_.resistors) root[find(resistor.a)] = find(resistor.b);

  // Sum each part's capacitance
  std::vector<double> farads = nodeCapacitance(), part(nodes(), 0.0);
  for (size_t node = 0; node < nodes(); ++node) part[find(node)] += farads[node];
  for (size_t node = 0; node < nodes(); ++node)
    if (!(part[find(node)] > 0))
      throw Error("stage: node " + network_.nodes[node] + " of net " + network_.name +
                  " lies in a part of the net without capacitance");
}

}  // namespace vorcc::stage

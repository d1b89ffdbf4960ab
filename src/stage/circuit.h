// Stage circuit
#pragma once
#include <cstddef>
#include <memory>
#include <vector>

#include "parasitics/network.h"
#include "stage/source.h"

namespace vorcc::stage {

// The RC network of a net, grounded capacitors added at its nodes (pin and
// driver capacitances), and the sources that drive it. Ground is not a node.
// The constructor and the adders throw on an index out of range or a
// resistance or capacitance that is not positive.
class Circuit {
 public:
  explicit Circuit(parasitics::Network network);

  void addCapacitor(size_t node, double farads);
  void addSource(std::shared_ptr<Source> source);

  size_t nodes() const { return network_.nodes.size(); }
  const parasitics::Network& network() const { return network_; }
  const std::vector<parasitics::Capacitor>& capacitors() const { return capacitors_; }
  const std::vector<std::shared_ptr<Source>>& sources() const { return sources_; }

  // Grounded capacitance at each node: network, added and source capacitors (F)
  std::vector<double> nodeCapacitance() const;

  // Throws unless every part of the net that resistors connect holds some
  // capacitance, since a part without any has no defined voltage
  void checkCapacitance() const;

 private:
  void checkNode(size_t node, const char* what) const;

  parasitics::Network network_;
  std::vector<parasitics::Capacitor> capacitors_;
  std::vector<std::shared_ptr<Source>> sources_;
};

}  // namespace vorcc::stage

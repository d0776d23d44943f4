// Input capacitance of a net's load pins, from Liberty
#pragma once

#include <map>
#include <string>
#include <vector>

#include "liberty/liberty.h"
#include "rctree/rctree.h"

namespace ubtau::pi {

// The Liberty attribute that gives a load pin's capacitance. A pin without
// rise_capacitance or fall_capacitance falls back to capacitance.
enum class PinCapacitance { capacitance, rise, fall };
std::string attributeName(PinCapacitance which);
PinCapacitance pinCapacitanceFromName(const std::string& name);  // the attribute name

// Pin capacitances of every cell in the given Liberty files, in SI
class LoadPins {
 public:
  LoadPins(const std::vector<std::string>& libertyPaths, PinCapacitance which);

  // Throws std::invalid_argument naming the net and the pin for a cell or
  // pin that no Liberty has
  double capacitance(const std::string& net, const rctree::Pin& pin) const;

  // The tree with every load instance pin's capacitance added at its node.
  // The driver and the ports get nothing.
  rctree::RcTree withLoads(const rctree::RcTree& tree) const;

 private:
  std::map<std::string, std::map<std::string, double>> cells_;  // cell, pin, F
};

}  // namespace ubtau::pi

#include "pi/load_pins.h"

#include "liberty/header.h"

namespace ubtau::pi {

using rctree::InputError;

std::string attributeName(PinCapacitance which) {
  switch (which) {
    case PinCapacitance::rise:
      return "rise_capacitance";
    case PinCapacitance::fall:
      return "fall_capacitance";
    default:
      return "capacitance";
  }
}

PinCapacitance pinCapacitanceFromName(const std::string& name) {
  for (auto which : {PinCapacitance::capacitance, PinCapacitance::rise, PinCapacitance::fall})
    if (attributeName(which) == name)
      return which;
  throw std::invalid_argument("'" + name + "' is not capacitance, rise_capacitance or fall_capacitance");
}

LoadPins::LoadPins(const std::vector<std::string>& libertyPaths, PinCapacitance which) {
  std::map<std::string, std::string> cellFiles;
  for (const auto& path : libertyPaths) {
    auto library = liberty::readLibertyFile(path);
    double unit = liberty::readHeader(library).units.capacitance;

    for (const auto* cell : library.children("cell")) {
      auto [first, fresh] = cellFiles.emplace(cell->name(), path);
      if (!fresh)
        throw InputError(path, cell->line, "cell " + cell->name() + " is also in " + first->second);
      auto& pins = cells_[cell->name()];

      for (const auto* pin : cell->children("pin")) {
        std::string attribute = pin->simple(attributeName(which)) ? attributeName(which) : "capacitance";
        if (!pin->simple(attribute))
          continue;
        double farads = pin->number(attribute) * unit;
        if (!(farads >= 0))
          throw InputError(path, pin->line, "pin " + pin->name() + " of " + cell->name() + " has a negative capacitance");
        for (const auto& name : pin->names)
          pins[name] = farads;
      }
    }
  }
}

double LoadPins::capacitance(const std::string& net, const rctree::Pin& pin) const {
  auto cell = cells_.find(pin.cell);
  if (cell == cells_.end())
    throw std::invalid_argument("net " + net + ": load pin " + pin.name + " is on cell '" + pin.cell +
                                "', which no Liberty given has");
  std::string port = rctree::pinOf(pin.name);
  auto found = cell->second.find(port);
  if (found == cell->second.end())
    throw std::invalid_argument("net " + net + ": cell " + pin.cell + " has no pin " + port + " with a capacitance");
  return found->second;
}

rctree::RcTree LoadPins::withLoads(const rctree::RcTree& tree) const {
  rctree::RcTree loaded = tree;
  for (const auto& pin : tree.pins)
    if (!pin.driver && !pin.port)
      loaded.capacitance[pin.node] += capacitance(tree.net, pin);
  return loaded;
}

}  // namespace ubtau::pi

// SPEF writer for RC trees
#include "spef/spef_writer.h"

#include "spef/reduced_spef.h"

#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <stdexcept>

namespace ubtau::spef {

using rctree::Pin;
using rctree::RcTree;

namespace {

// 15 digits stay within 5e-15 of the double and print 12.3e-15 F as 12.3
// rather than the scaling noise 12.300000000000001 that 17 digits show
std::string number(double value) {
  char buffer[32];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::general, 15);
  return std::string(buffer, result.ptr);
}

bool isPort(const Pin& pin, char delimiter) {
  if (pin.port && pin.name.find(delimiter) != std::string::npos)
    throw std::invalid_argument("port " + pin.name + " has the delimiter '" + std::string(1, delimiter) + "' in its name");
  return pin.port;
}

std::string instanceOf(const std::string& pinName, char delimiter) {
  return pinName.substr(0, pinName.rfind(delimiter));
}

void checkTree(const RcTree& tree) {
  size_t count = tree.name.size();
  if (tree.parent.size() != count || tree.resistance.size() != count || tree.capacitance.size() != count)
    throw std::invalid_argument("net " + tree.net + ": node arrays differ in length");
  for (size_t i = 1; i < count; ++i)
    if (tree.parent[i] < 0 || tree.parent[i] >= static_cast<int>(i))
      throw std::invalid_argument("net " + tree.net + ": node " + tree.name[i] + " is not in preorder");
  for (const Pin& pin : tree.pins)
    if (pin.node < 0 || pin.node >= static_cast<int>(count))
      throw std::invalid_argument("net " + tree.net + ": pin " + pin.name + " has no node");
}

// Net and instance names as *1, *2, ... in order of first use
class NameIndex {
 public:
  NameIndex(bool enabled, char delimiter) : enabled_(enabled), delimiter_(delimiter) {}

  void add(const std::string& name) {
    if (enabled_ && !name.empty() && index_.emplace(name, static_cast<int>(names_.size()) + 1).second)
      names_.push_back(name);
  }

  const std::vector<std::string>& names() const { return names_; }

  std::string net(const std::string& name) const {
    auto found = index_.find(name);
    return found == index_.end() ? name : "*" + std::to_string(found->second);
  }

  // The part before the last delimiter is mapped (u1:A, n1:3); a port has no
  // delimiter and is written as is
  std::string node(const std::string& name) const {
    size_t split = name.rfind(delimiter_);
    if (split == std::string::npos)
      return name;
    return net(name.substr(0, split)) + name.substr(split);
  }

 private:
  bool enabled_;
  char delimiter_;
  std::map<std::string, int> index_;
  std::vector<std::string> names_;
};

// Written value per SI value
struct Scales {
  double capacitance, resistance;
};

Scales scalesOf(const SpefStyle& style) {
  return {style.cap == SpefStyle::Cap::ff ? 1e15 : 1e12, style.res == SpefStyle::Res::kohm ? 1e3 : 1};
}

void writeHeader(std::ostream& out, const SpefStyle& style, const std::vector<std::string>& comment) {
  bool femto = style.cap == SpefStyle::Cap::ff;
  bool kilo = style.res == SpefStyle::Res::kohm;
  out << "*SPEF \"IEEE 1481-1998\"\n";
  for (const auto& line : comment)
    out << "// " << line << "\n";
  out << "*DESIGN \"" << style.design << "\"\n"
      << "*DATE \"" << style.date << "\"\n"
      << "*VENDOR \"" << style.vendor << "\"\n"
      << "*PROGRAM \"" << style.program << "\"\n"
      << "*VERSION \"" << style.version << "\"\n"
      << "*DESIGN_FLOW \"" << style.designFlow << "\"\n"
      << "*DIVIDER " << style.divider << "\n"
      << "*DELIMITER " << style.delimiter << "\n"
      << "*BUS_DELIMITER " << style.busDelimiter << "\n"
      << "*T_UNIT 1 PS\n"
      << "*C_UNIT 1 " << (femto ? "FF" : "PF") << "\n"
      << "*R_UNIT 1 " << (kilo ? "KOHM" : "OHM") << "\n"
      << "*L_UNIT 1 HENRY\n";
}

void writeNameMap(std::ostream& out, const NameIndex& names) {
  if (names.names().empty())
    return;
  out << "\n*NAME_MAP\n";
  for (size_t i = 0; i < names.names().size(); ++i)
    out << "*" << i + 1 << " " << names.names()[i] << "\n";
}

}  // namespace

void writeSpef(std::ostream& out, const std::vector<RcTree>& trees, const SpefStyle& style) {
  for (const RcTree& tree : trees)
    checkTree(tree);
  auto [capacitanceScale, resistanceScale] = scalesOf(style);
  char delimiter = style.delimiter;

  writeHeader(out, style, {});

  // name map
  NameIndex names(style.nameMap, delimiter);
  for (const RcTree& tree : trees) {
    names.add(tree.net);
    for (const Pin& pin : tree.pins)
      if (!isPort(pin, delimiter))
        names.add(instanceOf(pin.name, delimiter));
  }
  writeNameMap(out, names);

  // ports
  std::set<std::string> portSeen;
  std::vector<const Pin*> ports;
  for (const RcTree& tree : trees)
    for (const Pin& pin : tree.pins)
      if (isPort(pin, delimiter) && portSeen.insert(pin.name).second)
        ports.push_back(&pin);
  if (!ports.empty()) {
    out << "\n*PORTS\n";
    for (const Pin* port : ports)
      out << port->name << (port->driver ? " I" : " O") << "\n";
  }

  // nets
  for (const RcTree& tree : trees) {
    out << "\n*D_NET " << names.net(tree.net) << " " << number(tree.totalCapacitance() * capacitanceScale)
        << "\n";

    std::vector<const Pin*> pins;
    for (const Pin& pin : tree.pins)
      if (pin.driver)
        pins.push_back(&pin);
    for (const Pin& pin : tree.pins)
      if (!pin.driver)
        pins.push_back(&pin);
    if (!pins.empty())
      out << "\n*CONN\n";
    for (const Pin* pin : pins) {
      if (isPort(*pin, delimiter)) {
        out << "*P " << pin->name << (pin->driver ? " I" : " O") << "\n";
      } else {
        out << "*I " << names.node(pin->name) << (pin->driver ? " O" : " I");
        if (!pin->cell.empty())
          out << " *D " << pin->cell;
        out << "\n";
      }
    }

    int id = 0;
    for (int i = 0; i < tree.size(); ++i) {
      if (tree.capacitance[i] == 0)
        continue;
      if (id == 0)
        out << "\n*CAP\n";
      out << ++id << " " << names.node(tree.name[i]) << " " << number(tree.capacitance[i] * capacitanceScale)
          << "\n";
    }

    if (tree.size() > 1)
      out << "\n*RES\n";
    for (int i = 1; i < tree.size(); ++i)
      out << i << " " << names.node(tree.name[i]) << " " << names.node(tree.name[tree.parent[i]]) << " "
          << number(tree.resistance[i] / resistanceScale) << "\n";
    out << "*END\n";
  }
}

void writeReducedSpef(std::ostream& out, const std::vector<ReducedNet>& nets, const SpefStyle& style,
                      const std::vector<std::string>& comment) {
  auto [capacitanceScale, resistanceScale] = scalesOf(style);
  char delimiter = style.delimiter;
  auto instance = [&](const std::string& pin) {
    return pin.find(delimiter) == std::string::npos ? std::string() : instanceOf(pin, delimiter);
  };
  for (const ReducedNet& net : nets) {
    if (net.driver.empty())
      throw std::invalid_argument("net " + net.net + " has no driver");
    if (net.driverCell.empty())
      throw std::invalid_argument("net " + net.net + ": the driver " + net.driver +
                                  " has no cell (a port?), and *CELL of a reduced net needs the driving cell");
    for (double value : {net.pi.near, net.pi.resistance, net.pi.far})
      if (!(value >= 0) || !std::isfinite(value))
        throw std::invalid_argument("net " + net.net + ": pi value " + number(value) + " is not a finite, non-negative number");
  }

  writeHeader(out, style, comment);

  NameIndex names(style.nameMap, delimiter);
  for (const ReducedNet& net : nets) {
    names.add(net.net);
    names.add(instance(net.driver));
    for (const ReducedLoad& load : net.loads)
      names.add(instance(load.pin));
  }
  writeNameMap(out, names);

  for (const ReducedNet& net : nets) {
    out << "\n*R_NET " << names.net(net.net) << " " << number(net.pi.total() * capacitanceScale) << "\n"
        << "*DRIVER " << names.node(net.driver) << "\n"
        << "*CELL " << net.driverCell << "\n"
        << "*C2_R1_C1 " << number(net.pi.near * capacitanceScale) << " " << number(net.pi.resistance / resistanceScale)
        << " " << number(net.pi.far * capacitanceScale) << "\n"
        << "*LOADS\n";
    for (const ReducedLoad& load : net.loads)
      out << "*RC " << names.node(load.pin) << " " << number(load.elmore * 1e12) << "\n";
    out << "*END\n";
  }
}

void writeSpef(const std::string& path, const std::vector<RcTree>& trees, const SpefStyle& style) {
  std::ofstream out(path);
  if (!out)
    throw std::runtime_error("cannot write " + path);
  writeSpef(out, trees, style);
  if (!out)
    throw std::runtime_error("write to " + path + " failed");
}

}  // namespace ubtau::spef

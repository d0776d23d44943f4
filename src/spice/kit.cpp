#include "spice/kit.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>

namespace ubtau::spice {

namespace {

bool exists(const std::string& path) {
  struct stat info {};
  return stat(path.c_str(), &info) == 0;
}

std::string upper(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
  return text;
}

}  // namespace

const std::vector<Corner>& corners() {
  static const std::vector<Corner> table = {
      {"tt", "mos_tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib"},
      {"ss", "mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"},
      {"ff", "mos_ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib"},
  };
  return table;
}

const Corner& findCorner(const std::string& name) {
  for (const auto& corner : corners())
    if (corner.name == name)
      return corner;
  throw std::runtime_error("unknown corner '" + name + "' (tt, ss or ff)");
}

Kit locateKit(const std::string& pdkRoot, const std::string& kitName) {
  if (pdkRoot.empty())
    throw std::runtime_error("PDK_ROOT is not set");
  Kit kit;
  kit.name = kitName;
  kit.root = pdkRoot + "/" + kitName;
  if (!exists(kit.root))
    throw std::runtime_error("kit " + kitName + " not found under " + pdkRoot);

  kit.netlist = kit.root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
  kit.modelLibrary = kit.root + "/libs.tech/ngspice/models/cornerMOSlv.lib";
  kit.spiceInit = kit.root + "/libs.tech/ngspice/.spiceinit";
  kit.libertyFolder = kit.root + "/libs.ref/sg13g2_stdcell/lib";
  kit.lef = kit.root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  for (const auto& path : {kit.netlist, kit.modelLibrary, kit.spiceInit, kit.libertyFolder, kit.lef})
    if (!exists(path))
      throw std::runtime_error("kit " + kitName + " has no " + path);
  return kit;
}

Kit locateKitFromEnvironment(const std::string& kitName) {
  const char* root = std::getenv("PDK_ROOT");
  return locateKit(root ? root : "", kitName);
}

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in)
    throw std::runtime_error(netlist + ": cannot open");
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string keyword, name;
    words >> keyword >> name;
    if (upper(keyword) != ".SUBCKT" || name != cell)
      continue;
    std::vector<std::string> ports;
    std::string port;
    while (words >> port)
      ports.push_back(port);
    // ports on continuation lines
    while (std::getline(in, line)) {
      std::istringstream more(line);
      if (!(more >> port) || port != "+")
        break;
      while (more >> port)
        ports.push_back(port);
    }
    if (ports.empty())
      throw std::runtime_error(netlist + ":" + std::to_string(number) + ": subcircuit " + cell + " has no ports");
    return ports;
  }
  throw std::runtime_error(netlist + ": no subcircuit " + cell);
}

double lefArea(const std::string& lef, const std::string& cell) {
  std::ifstream in(lef);
  if (!in)
    throw std::runtime_error(lef + ": cannot open");
  std::string line;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream words(line);
    std::string keyword;
    words >> keyword;
    if (keyword == "MACRO") {
      std::string name;
      words >> name;
      inside = name == cell;
    } else if (inside && keyword == "SIZE") {
      double width = 0, height = 0;
      std::string by;
      if (!(words >> width >> by >> height) || by != "BY")
        throw std::runtime_error(lef + ": garbled SIZE of " + cell);
      return width * height;
    }
  }
  throw std::runtime_error(lef + ": no SIZE for macro " + cell);
}

}  // namespace ubtau::spice

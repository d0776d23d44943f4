#include "cases/cases.h"

#include "liberty/header.h"
#include "liberty/liberty.h"
#include "liberty/table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>

namespace ubtau::cases {

namespace {

const char* const manifestHeader =
    "name,set,topology,nodes,sinks,seed,c_unit,r_unit,name_map,wire_ff,total_load_ff,limit_ff,in_range,spef,deck,"
    "verilog";

const char* const sinkPins[] = {"D", "CLK", "RESET_B"};

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.12g", value);
  return text;
}

// Grows the tree in preorder, so a node's index is its place in the arrays
class TreeGrower {
 public:
  TreeGrower(const std::string& net, Draw& draw) : draw_(draw) {
    tree_.net = net;
    add(-1, std::string("drv:") + driverPin, 0.0);
    tree_.pins.push_back({tree_.name[0], driverCell, true, false, 0});
  }

  int segment(int from) {
    int node = tree_.size();
    add(from, tree_.net + ":" + std::to_string(++internal_), draw_.uniform(1.0, 30.0));
    return node;
  }

  int chain(int from, int length) {
    for (int i = 0; i < length; ++i)
      from = segment(from);
    return from;
  }

  // A leaf becomes a sink pin of its own instance
  void sinkAt(int node) {
    std::string pin = sinkPins[draw_.integer(0, 2)];
    std::string name = "s" + std::to_string(++sinks_) + ":" + pin;
    tree_.name[node] = name;
    tree_.pins.push_back({name, sinkCell, false, false, node});
  }

  rctree::RcTree& tree() { return tree_; }
  int sinks() const { return sinks_; }

 private:
  void add(int parent, const std::string& name, double ohms) {
    tree_.name.push_back(name);
    tree_.parent.push_back(parent);
    tree_.resistance.push_back(ohms);
    tree_.capacitance.push_back(draw_.uniform(0.05e-15, 2e-15));
  }

  Draw& draw_;
  rctree::RcTree tree_;
  int internal_ = 0;
  int sinks_ = 0;
};

void growChain(TreeGrower& grower, int nodes) {
  int end = grower.chain(0, nodes - 1);
  grower.sinkAt(end);
}

// Root, one segment to a hub, then branches of random length to the sinks
void growStar(TreeGrower& grower, int nodes, Draw& draw) {
  int hub = grower.segment(0);
  int spare = nodes - 2;
  int branches = std::clamp(static_cast<int>(std::lround(2.0 * std::sqrt(spare))), std::min(3, spare), spare);
  std::vector<int> length(branches, 1);
  for (int extra = spare - branches; extra > 0; --extra)
    ++length[draw.integer(0, branches - 1)];
  for (int branch = 0; branch < branches; ++branch)
    grower.sinkAt(grower.chain(hub, length[branch]));
}

// A segment, then two or three subtrees; the first takes most of the nodes,
// so it runs several times deeper than its siblings
void growUnbalanced(TreeGrower& grower, int from, int budget, int longestSegment, Draw& draw) {
  int length = std::min(budget, draw.integer(1, longestSegment));
  int end = grower.chain(from, length);
  int rest = budget - length;
  if (rest == 0) {
    grower.sinkAt(end);
    return;
  }
  int subtrees = std::min(rest, draw.integer(2, 3));
  std::vector<int> share(subtrees, 1);
  int deep = std::max(1, static_cast<int>(std::floor(draw.uniform(0.65, 0.85) * rest)));
  share[0] = subtrees == 1 ? rest : std::min(deep, rest - (subtrees - 1));
  for (int extra = rest - share[0] - (subtrees - 1); extra > 0; --extra)
    ++share[1 + draw.integer(0, subtrees - 2)];
  for (int subtree = 0; subtree < subtrees; ++subtree)
    growUnbalanced(grower, end, share[subtree], longestSegment, draw);
}

CaseSpec spec(const std::string& set, Topology topology, int nodes, char variant, std::uint64_t seed, int style) {
  CaseSpec result;
  result.set = set;
  result.topology = topology;
  result.nodes = nodes;
  result.seed = seed;
  result.name = topologyName(topology) + "_" + std::to_string(nodes) + "_" + variant;
  result.units.picofarad = style % 2 == 1;
  result.units.kilohm = style / 2 % 2 == 1;
  result.units.nameMap = style % 3 == 2;
  return result;
}

// The whole field must be the number
template <typename Number>
Number strict(const std::string& field, Number (*convert)(const std::string&, size_t*, int)) {
  size_t used = 0;
  Number value = convert(field, &used, 10);
  if (used != field.size())
    throw std::invalid_argument("'" + field + "' is not a number");
  return value;
}

double strictReal(const std::string& field) {
  size_t used = 0;
  double value = std::stod(field, &used);
  if (used != field.size() || !std::isfinite(value))
    throw std::invalid_argument("'" + field + "' is not a number");
  return value;
}

std::vector<std::string> splitCsv(const std::string& line) {
  std::vector<std::string> fields;
  std::stringstream stream(line);
  std::string field;
  while (std::getline(stream, field, ','))
    fields.push_back(field);
  if (!line.empty() && line.back() == ',')
    fields.emplace_back();
  return fields;
}

}  // namespace

std::string topologyName(Topology topology) {
  switch (topology) {
    case Topology::chain: return "chain";
    case Topology::star: return "star";
    case Topology::unbalanced: return "unbalanced";
  }
  return "";
}

Topology topologyFromName(const std::string& name) {
  if (name == "chain")
    return Topology::chain;
  if (name == "star")
    return Topology::star;
  if (name == "unbalanced")
    return Topology::unbalanced;
  throw std::invalid_argument("unknown topology '" + name + "'");
}

double Draw::uniform(double low, double high) {
  double unit = static_cast<double>(engine_() >> 11) * 0x1.0p-53;
  return low + (high - low) * unit;
}

int Draw::integer(int low, int high) {
  auto span = static_cast<std::uint64_t>(high - low + 1);
  return low + static_cast<int>(engine_() % span);
}

GeneratedNet generateNet(const CaseSpec& spec, double loadLimit) {
  if (spec.nodes < 5 || spec.nodes > 200)
    throw std::invalid_argument(spec.name + ": " + std::to_string(spec.nodes) + " nodes, outside 5 to 200");

  Draw draw(spec.seed);
  TreeGrower grower(spec.name, draw);
  switch (spec.topology) {
    case Topology::chain: growChain(grower, spec.nodes); break;
    case Topology::star: growStar(grower, spec.nodes, draw); break;
    case Topology::unbalanced: {
      int longest = std::max(2, spec.nodes / 10);
      growUnbalanced(grower, 0, spec.nodes - 1, longest, draw);
      break;
    }
  }

  GeneratedNet net;
  net.spec = spec;
  net.tree = std::move(grower.tree());
  net.sinks = grower.sinks();
  net.loadLimit = loadLimit;
  if (net.tree.size() != spec.nodes)
    throw std::logic_error(spec.name + ": grew " + std::to_string(net.tree.size()) + " nodes");

  // load limit
  double wire = net.tree.totalCapacitance();
  double room = loadLimit - sinkAllowance * net.sinks;
  if (!spec.overRange && wire > room) {
    if (room <= 0)
      throw std::invalid_argument(spec.name + ": " + std::to_string(net.sinks) + " sinks leave no room for the wire");
    double scale = room / wire * (1.0 - 1e-9);  // keep clear of the limit after rounding
    for (auto& farads : net.tree.capacitance)
      farads *= scale;
  }
  net.wireCapacitance = net.tree.totalCapacitance();
  net.totalLoad = net.wireCapacitance + sinkAllowance * net.sinks;
  if (spec.overRange && net.totalLoad <= loadLimit)
    throw std::invalid_argument(spec.name + " is listed as over range but its load is within the limit");
  return net;
}

namespace {

// Every topology at every size, one net a variant
std::vector<CaseSpec> caseGrid(const std::string& set, const std::string& variants, std::uint64_t& seed, int& style) {
  std::vector<CaseSpec> result;
  for (Topology topology : {Topology::chain, Topology::star, Topology::unbalanced})
    for (int nodes : {5, 10, 20, 50, 100, 200})
      for (char variant : variants)
        result.push_back(spec(set, topology, nodes, variant, seed++, style++));
  return result;
}

}  // namespace

std::vector<CaseSpec> developmentCases() {
  std::uint64_t seed = 1001;
  int style = 0;
  auto result = caseGrid("cases", "abc", seed, style);

  // beyond the last load index, kept as named edge cases
  for (Topology topology : {Topology::star, Topology::unbalanced}) {
    CaseSpec edge = spec("cases", topology, 200, 'x', seed++, style++);
    edge.name = topologyName(topology) + "_200_over";
    edge.overRange = true;
    result.push_back(edge);
  }
  return result;
}

std::vector<CaseSpec> unseenCases() {
  std::uint64_t seed = 900001;
  int style = 1;
  return caseGrid("unseen", "u", seed, style);
}

spef::SpefStyle spefStyle(const CaseSpec& spec) {
  spef::SpefStyle style;
  style.cap = spec.units.picofarad ? spef::SpefStyle::Cap::pf : spef::SpefStyle::Cap::ff;
  style.res = spec.units.kilohm ? spef::SpefStyle::Res::kohm : spef::SpefStyle::Res::ohm;
  style.nameMap = spec.units.nameMap;
  style.design = spec.name;
  style.date = "seed " + std::to_string(spec.seed);
  style.program = generatedBy;
  style.version = "1.0";
  return style;
}

std::string spiceNode(const std::string& spefName) {
  std::string node = spefName;
  std::replace(node.begin(), node.end(), ':', '_');
  return node;
}

void writeTruthDeck(std::ostream& out, const GeneratedNet& net, const std::string& generatedBy) {
  out << "* " << net.tree.net << ": wire only, SI units; generated by \"" << generatedBy << "\" from seed "
      << net.spec.seed << ", do not edit\n";
  out << "* nodes are the SPEF names with ':' as '_'; ports are the driver pin, then the sinks\n";
  writeSubcircuit(out, net.tree);
}

void writeSubcircuit(std::ostream& out, const rctree::RcTree& tree) {
  out << ".subckt " << tree.net;
  for (const auto& pin : tree.pins)
    out << "\n+ " << spiceNode(pin.name);
  out << "\n";

  for (int i = 1; i < tree.size(); ++i)
    out << "r" << i << " " << spiceNode(tree.name[tree.parent[i]]) << " " << spiceNode(tree.name[i]) << " "
        << number(tree.resistance[i]) << "\n";
  for (int i = 0; i < tree.size(); ++i)
    out << "c" << i << " " << spiceNode(tree.name[i]) << " 0 " << number(tree.capacitance[i]) << "\n";
  out << ".ends " << tree.net << "\n";
}

void writeVerilog(std::ostream& out, const GeneratedNet& net, const std::string& generatedBy) {
  const auto& tree = net.tree;
  auto port = [](std::string pin) {
    for (char& c : pin)
      c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return pin;
  };

  out << "// " << tree.net << ": the driver and sinks of the net; generated by \"" << generatedBy << "\" from seed "
      << net.spec.seed << ", do not edit\n";
  out << "module " << tree.net << " (";
  for (size_t i = 0; i < std::size(sinkPins); ++i)
    out << (i ? ", " : "") << port(sinkPins[i]);
  out << ");\n";
  for (const char* pin : sinkPins)
    out << "  input " << port(pin) << ";\n";
  out << "  wire " << tree.net << ";\n\n";

  for (const auto& pin : tree.pins) {
    auto split = pin.name.rfind(':');
    if (pin.port || split == std::string::npos)
      throw std::invalid_argument("net " + tree.net + ": pin " + pin.name + " is not an instance pin");
    std::string instance = pin.name.substr(0, split);
    std::string onNet = pin.name.substr(split + 1);

    out << "  " << pin.cell << " " << instance << " (";
    for (const char* input : sinkPins)
      out << "." << input << "(" << (!pin.driver && onNet == input ? tree.net : port(input)) << "), ";
    out << "." << driverPin << "(" << (pin.driver ? tree.net : "") << "), .Q_N());\n";
  }
  out << "endmodule\n";
}

double largestLoadIndex(const std::string& libertyPath, const std::string& cell, const std::string& pin) {
  auto library = liberty::readLibertyFile(libertyPath);
  auto header = liberty::readHeader(library);
  const auto* cellGroup = library.child("cell", cell);
  const auto* pinGroup = cellGroup ? cellGroup->child("pin", pin) : nullptr;
  if (!pinGroup)
    throw rctree::InputError(libertyPath, library.line, "no pin " + pin + " of cell " + cell);

  double largest = 0;
  for (const auto* timing : pinGroup->children("timing"))
    for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
      for (const auto* table : timing->children(kind)) {
        const liberty::Group* layout = nullptr;
        if (!table->name().empty())
          layout = library.child("lu_table_template", table->name());
        for (double load : liberty::readTable(*table, layout).index2)
          largest = std::max(largest, load);
      }
  if (!(largest > 0))
    throw rctree::InputError(libertyPath, pinGroup->line, "pin " + pin + " of cell " + cell + " has no load index");
  return largest * header.units.capacitance;
}

ManifestRow manifestRow(const GeneratedNet& net) {
  ManifestRow row;
  row.name = net.spec.name;
  row.set = net.spec.set;
  row.topology = topologyName(net.spec.topology);
  row.nodes = net.tree.size();
  row.sinks = net.sinks;
  row.seed = net.spec.seed;
  row.capUnit = net.spec.units.picofarad ? "PF" : "FF";
  row.resUnit = net.spec.units.kilohm ? "KOHM" : "OHM";
  row.nameMap = net.spec.units.nameMap;
  row.wireFemtofarad = net.wireCapacitance * 1e15;
  row.totalLoadFemtofarad = net.totalLoad * 1e15;
  row.limitFemtofarad = net.loadLimit * 1e15;
  row.inRange = net.totalLoad <= net.loadLimit;
  row.spef = net.spec.name + ".spef";
  row.deck = net.spec.name + ".sp";
  row.verilog = net.spec.name + ".v";
  return row;
}

void writeManifest(std::ostream& out, const std::vector<ManifestRow>& rows, const std::string& generatedBy) {
  out << "# generated by \"" << generatedBy << "\", do not edit\n";
  out << manifestHeader << "\n";
  for (const auto& row : rows) {
    char loads[96];
    std::snprintf(loads, sizeof loads, "%.6f,%.6f,%.3f", row.wireFemtofarad, row.totalLoadFemtofarad,
                  row.limitFemtofarad);
    out << row.name << "," << row.set << "," << row.topology << "," << row.nodes << "," << row.sinks << ","
        << row.seed << "," << row.capUnit << "," << row.resUnit << "," << (row.nameMap ? "yes" : "no") << ","
        << loads << "," << (row.inRange ? "yes" : "no") << "," << row.spef << "," << row.deck << ","
        << row.verilog << "\n";
  }
}

std::vector<ManifestRow> readManifest(const std::string& path) {
  std::ifstream file(path);
  if (!file)
    throw rctree::InputError(path, 0, "cannot read the manifest");

  std::vector<ManifestRow> rows;
  std::string line;
  int lineNumber = 0;
  bool header = false;
  while (std::getline(file, line)) {
    ++lineNumber;
    if (line.empty() || line[0] == '#')
      continue;
    if (!header) {
      if (line != manifestHeader)
        throw rctree::InputError(path, lineNumber, "manifest header is not '" + std::string(manifestHeader) + "'");
      header = true;
      continue;
    }
    auto fields = splitCsv(line);
    if (fields.size() != 16)
      throw rctree::InputError(path, lineNumber, "manifest row has " + std::to_string(fields.size()) +
                                                     " fields, not 16");
    try {
      ManifestRow row;
      row.name = fields[0];
      row.set = fields[1];
      row.topology = topologyName(topologyFromName(fields[2]));
      row.nodes = strict<int>(fields[3], std::stoi);
      row.sinks = strict<int>(fields[4], std::stoi);
      row.seed = strict<unsigned long long>(fields[5], std::stoull);
      row.capUnit = fields[6];
      row.resUnit = fields[7];
      if (fields[8] != "yes" && fields[8] != "no")
        throw std::invalid_argument("name_map is neither yes nor no");
      row.nameMap = fields[8] == "yes";
      row.wireFemtofarad = strictReal(fields[9]);
      row.totalLoadFemtofarad = strictReal(fields[10]);
      row.limitFemtofarad = strictReal(fields[11]);
      if (fields[12] != "yes" && fields[12] != "no")
        throw std::invalid_argument("in_range is neither yes nor no");
      row.inRange = fields[12] == "yes";
      row.spef = fields[13];
      row.deck = fields[14];
      row.verilog = fields[15];
      if (row.name.empty() || row.spef.empty() || row.deck.empty() || row.verilog.empty())
        throw std::invalid_argument("empty name or file");
      rows.push_back(row);
    } catch (const std::exception& error) {
      throw rctree::InputError(path, lineNumber, std::string("garbled manifest row: ") + error.what());
    }
  }
  if (!header)
    throw rctree::InputError(path, lineNumber, "manifest has no header line");
  return rows;
}

}  // namespace ubtau::cases

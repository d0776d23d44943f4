// SPEF reader for detailed nets
#include "spef/spef_reader.h"

#include "spef/reduced_spef.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <utility>

namespace ubtau::spef {

using rctree::InputError;
using rctree::Pin;
using rctree::RcTree;
using rctree::SourceLine;
using rctree::TreeBuilder;

namespace {

struct Field {
  std::string text;
  bool quoted = false;
};
using Fields = std::vector<Field>;

[[noreturn]] void refuse(const SourceLine& where, const std::string& message) {
  throw InputError(where.file, where.line, message);
}

bool isKeyword(const Field& field) {
  return !field.quoted && field.text.size() >= 2 && field.text[0] == '*' &&
         std::isalpha(static_cast<unsigned char>(field.text[1]));
}

bool isCount(const std::string& text) {
  if (text.empty())
    return false;
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c)))
      return false;
  return true;
}

// Backslash escapes stay in the field, since names are kept as written
Fields splitLine(const std::string& line, const SourceLine& where) {
  Fields fields;
  Field field;
  auto close = [&] {
    if (!field.text.empty())
      fields.push_back(field);
    field = Field{};
  };

  for (size_t i = 0; i < line.size(); ++i) {
    char c = line[i];
    char next = i + 1 < line.size() ? line[i + 1] : '\0';
    if (c == '/' && next == '/')
      break;
    if (std::isspace(static_cast<unsigned char>(c))) {
      close();
    } else if (c == '"') {
      close();
      size_t end = i + 1;
      Field quoted{"", true};
      while (end < line.size() && line[end] != '"') {
        if (line[end] == '\\' && end + 1 < line.size())
          ++end;
        quoted.text += line[end++];
      }
      if (end >= line.size())
        refuse(where, "unterminated quoted string");
      fields.push_back(quoted);
      i = end;
    } else if (c == '\\' && next != '\0') {
      field.text += c;
      field.text += next;
      ++i;
    } else {
      field.text += c;
    }
  }
  close();
  return fields;
}

double parseNumber(const Field& field, const SourceLine& where, const std::string& what) {
  const std::string& text = field.text;
  if (!field.quoted && text.find(':') != std::string::npos)
    refuse(where, what + " " + text + " is a min:typ:max triplet, which is not supported");

  bool plain = !field.quoted && text.find_first_not_of("0123456789+-.eE") == std::string::npos;
  size_t start = !text.empty() && text[0] == '+' ? 1 : 0;
  double value = 0;
  const char* last = text.data() + text.size();
  auto [end, error] = std::from_chars(text.data() + start, last, value);
  bool signs = start == 1 && text.size() > 1 && text[1] == '-';
  if (!plain || text.empty() || signs || error != std::errc() || end != last || !std::isfinite(value))
    refuse(where, what + " '" + text + "' is not a number");
  return value;
}

// Scale of one *_UNIT line to SI. Powers of ten are applied by dividing by an
// exact double (1e15, not 1e-15), so that 2.5 FF lands on the double nearest
// to 2.5e-15 F.
struct UnitScale {
  double multiplier = 0;  // 0 until the header sets it
  double up = 1;
  double down = 1;

  bool set() const { return multiplier > 0; }
  double toSi(double value) const { return value * multiplier * up / down; }
};

struct UnitWord {
  const char* word;
  double up;
  double down;
};

const std::vector<UnitWord> timeWords = {{"NS", 1, 1e9}, {"PS", 1, 1e12}};
const std::vector<UnitWord> capacitanceWords = {{"F", 1, 1}, {"NF", 1, 1e9}, {"PF", 1, 1e12}, {"FF", 1, 1e15}};
const std::vector<UnitWord> resistanceWords = {{"OHM", 1, 1}, {"KOHM", 1e3, 1}};
const std::vector<UnitWord> inductanceWords = {{"HENRY", 1, 1}, {"MH", 1, 1e3}, {"UH", 1, 1e6}};

// Index to name, from *NAME_MAP
class NameMap {
 public:
  void define(const std::string& index, const std::string& name, const SourceLine& where) {
    if (index.size() < 2 || index[0] != '*' || !isCount(index.substr(1)))
      refuse(where, "name map index '" + index + "' is not * and a number");
    if (!names_.emplace(key(index.substr(1)), name).second)
      refuse(where, "name map index " + index + " is defined twice");
  }

  // *12, *12:A and *12:3 become the entry of *12 with the rest appended
  std::string expand(const std::string& written, char delimiter, const SourceLine& where) const {
    if (written.empty() || written[0] != '*')
      return written;
    size_t end = 1;
    while (end < written.size() && std::isdigit(static_cast<unsigned char>(written[end])))
      ++end;
    if (end == 1 || (end < written.size() && written[end] != delimiter))
      refuse(where, "'" + written + "' is neither a name nor a name map index");
    auto found = names_.find(key(written.substr(1, end - 1)));
    if (found == names_.end())
      refuse(where, "name map index " + written.substr(0, end) + " is not defined");
    return found->second + written.substr(end);
  }

 private:
  static std::string key(const std::string& digits) {
    size_t first = digits.find_first_not_of('0');
    return first == std::string::npos ? "0" : digits.substr(first);
  }

  std::map<std::string, std::string> names_;
};

struct NetRead {
  RcTree tree;
  SourceLine where;
};

// A detailed file holds *D_NET nets, a reduced one *R_NET nets
enum class NetKind { detailed, reduced };

class SpefReader {
 public:
  SpefReader(std::istream& in, std::string file, NetKind kind = NetKind::detailed)
      : in_(in), file_(std::move(file)), kind_(kind) {}

  std::vector<NetRead> read();
  int lineCount() const { return lineNumber_; }
  const SpefHeader& header() const { return header_; }
  std::vector<ReducedNet> takeReduced() { return std::move(reduced_); }

 private:
  enum class Section { header, nameMap, netNames, ports, nets };
  enum class NetSection { start, conn, cap, res };

  struct OpenNet {
    std::string name;
    SourceLine where;
    TreeBuilder builder;
    NetSection section = NetSection::start;
  };

  // An *R_NET is read in this order
  enum class ReducedStep { start, driver, cell, pi, loads };
  struct OpenReducedNet {
    ReducedNet net;
    SourceLine where;
    ReducedStep step = ReducedStep::start;
    std::set<std::string> loadPins;
  };

  SourceLine here() const { return {file_, lineNumber_}; }
  std::string name(const Field& field) const { return nameMap_.expand(field.text, delimiter_, here()); }
  void fieldCount(const Fields& fields, size_t count, const std::string& what) const;
  void requireUnits(const std::string& before) const;

  void keyword(const Fields& fields);
  void headerKeyword(const Fields& fields);
  void unit(const Fields& fields, const std::vector<UnitWord>& words, UnitScale& scale);
  void entry(const Fields& fields);
  std::string attributes(const Fields& fields, size_t from) const;

  void beginNet(const Fields& fields);
  void netKeyword(const Fields& fields);
  void netEntry(const Fields& fields);
  void connection(const Fields& fields);
  void endNet();

  void beginReducedNet(const Fields& fields);
  void reducedKeyword(const Fields& fields);
  void step(ReducedStep expected, ReducedStep next, const std::string& word);
  double nonNegative(const Field& field, const UnitScale& scale, const std::string& what) const;

  std::istream& in_;
  std::string file_;
  NetKind kind_;
  SpefHeader header_;
  int lineNumber_ = 0;
  Section section_ = Section::header;
  char delimiter_ = ':';
  NameMap nameMap_;
  UnitScale time_, capacitance_, resistance_, inductance_;
  std::optional<OpenNet> net_;
  std::optional<OpenReducedNet> reducedNet_;
  std::map<std::string, int> netLines_;
  std::vector<NetRead> nets_;
  std::vector<ReducedNet> reduced_;
};

std::vector<NetRead> SpefReader::read() {
  std::string line;
  while (std::getline(in_, line)) {
    ++lineNumber_;
    Fields fields = splitLine(line, here());
    if (fields.empty())
      continue;
    if (isKeyword(fields[0]))
      keyword(fields);
    else
      entry(fields);
  }
  if (in_.bad())
    refuse(here(), "read error");

  if (net_)
    refuse(net_->where, "net " + net_->name + " has no *END");
  if (reducedNet_)
    refuse(reducedNet_->where, "net " + reducedNet_->net.net + " has no *END");
  requireUnits("the end of the file");
  return std::move(nets_);
}

void SpefReader::fieldCount(const Fields& fields, size_t count, const std::string& what) const {
  if (fields.size() != count)
    refuse(here(), what + " has " + std::to_string(fields.size()) + " fields, expected " + std::to_string(count));
}

void SpefReader::requireUnits(const std::string& before) const {
  if (!capacitance_.set())
    refuse(here(), "no *C_UNIT in the header before " + before);
  if (!resistance_.set())
    refuse(here(), "no *R_UNIT in the header before " + before);
}

// Header and sections outside nets

void SpefReader::keyword(const Fields& fields) {
  static const std::set<std::string> netWords = {"*CONN", "*CAP", "*RES", "*INDUC", "*END", "*P", "*I", "*N", "*V"};
  const std::string& word = fields[0].text;
  if (net_)
    return netKeyword(fields);
  if (reducedNet_)
    return reducedKeyword(fields);
  if (word == "*D_NET" && kind_ == NetKind::detailed)
    return beginNet(fields);
  if (word == "*R_NET" && kind_ == NetKind::reduced)
    return beginReducedNet(fields);
  if (word == "*D_NET" || word == "*R_NET" || word == "*D_PNET" || word == "*R_PNET")
    refuse(here(), word + " is not supported; only " + (kind_ == NetKind::detailed ? "*D_NET" : "*R_NET") +
                       " nets are read here");
  if (netWords.count(word))
    refuse(here(), word + " outside a *D_NET");
  if (section_ == Section::nets)
    refuse(here(), word + " after the first net");

  if (word == "*NAME_MAP" || word == "*PORTS") {
    fieldCount(fields, 1, word);
    section_ = word == "*NAME_MAP" ? Section::nameMap : Section::ports;
  } else if (word == "*POWER_NETS" || word == "*GROUND_NETS") {
    section_ = Section::netNames;
  } else if (word == "*DEFINE" || word == "*PDEFINE" || word == "*PHYSICAL_PORTS") {
    refuse(here(), word + " is not supported");
  } else {
    headerKeyword(fields);
    section_ = Section::header;
  }
}

void SpefReader::headerKeyword(const Fields& fields) {
  static const std::set<std::string> textWords = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION"};
  const std::string& word = fields[0].text;

  if (textWords.count(word)) {
    fieldCount(fields, 2, word);
    if (word == "*DESIGN")
      header_.design = fields[1].text;
  } else if (word == "*DESIGN_FLOW") {
    if (fields.size() < 2)
      refuse(here(), "*DESIGN_FLOW without a value");
  } else if (word == "*DIVIDER" || word == "*DELIMITER") {
    fieldCount(fields, 2, word);
    const std::string& mark = fields[1].text;
    if (mark.size() != 1 || std::string("./:|").find(mark[0]) == std::string::npos)
      refuse(here(), word + " '" + mark + "' is not one of . / : |");
    if (word == "*DELIMITER")
      delimiter_ = header_.delimiter = mark[0];
    else
      header_.divider = mark[0];
  } else if (word == "*BUS_DELIMITER") {
    if (fields.size() != 2 && fields.size() != 3)
      refuse(here(), "*BUS_DELIMITER has " + std::to_string(fields.size()) + " fields, expected 2 or 3");
    header_.busDelimiter = fields[1].text + (fields.size() == 3 ? " " + fields[2].text : "");
  } else if (word == "*T_UNIT") {
    unit(fields, timeWords, time_);
  } else if (word == "*C_UNIT") {
    unit(fields, capacitanceWords, capacitance_);
    header_.picofarad = capacitance_.toSi(1) == 1e-12;
  } else if (word == "*R_UNIT") {
    unit(fields, resistanceWords, resistance_);
    header_.kilohm = resistance_.toSi(1) == 1e3;
  } else if (word == "*L_UNIT") {
    unit(fields, inductanceWords, inductance_);
  } else {
    refuse(here(), "unknown keyword " + word);
  }
}

void SpefReader::unit(const Fields& fields, const std::vector<UnitWord>& words, UnitScale& scale) {
  const std::string& word = fields[0].text;
  fieldCount(fields, 3, word);
  double multiplier = parseNumber(fields[1], here(), word + " multiplier");
  if (!(multiplier > 0))
    refuse(here(), word + " multiplier " + fields[1].text + " is not positive");

  std::string written = fields[2].text;
  for (char& c : written)
    c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  std::string known;
  for (const UnitWord& unit : words) {
    if (written == unit.word) {
      scale = {multiplier, unit.up, unit.down};
      return;
    }
    known += std::string(known.empty() ? "" : ", ") + unit.word;
  }
  refuse(here(), "unknown unit '" + fields[2].text + "' in " + word + " (known: " + known + ")");
}

void SpefReader::entry(const Fields& fields) {
  if (net_)
    return netEntry(fields);
  if (reducedNet_)
    refuse(here(), "unexpected '" + fields[0].text + "' in net " + reducedNet_->net.net);

  switch (section_) {
    case Section::nameMap:
      fieldCount(fields, 2, "name map entry");
      nameMap_.define(fields[0].text, fields[1].text, here());
      header_.nameMap = true;
      return;
    case Section::ports: {
      if (fields.size() < 2)
        refuse(here(), "port entry has 1 field, expected a name and a direction");
      name(fields[0]);
      const std::string& direction = fields[1].text;
      if (direction != "I" && direction != "O" && direction != "B")
        refuse(here(), "direction '" + direction + "' of port " + fields[0].text + " is not I, O or B");
      attributes(fields, 2);
      return;
    }
    case Section::netNames:
      return;
    default:
      refuse(here(), "unexpected '" + fields[0].text + "'");
  }
}

// *C x y, *L load, *S slews [thresholds], *D cell; returns the cell
std::string SpefReader::attributes(const Fields& fields, size_t from) const {
  std::string cell;
  size_t i = from;
  auto numbers = [&](size_t count, const std::string& what) {
    for (size_t k = 1; k <= count; ++k) {
      if (i + k >= fields.size())
        refuse(here(), what + " is missing a value");
      parseNumber(fields[i + k], here(), what);
    }
    i += count + 1;
  };

  while (i < fields.size()) {
    const std::string& word = fields[i].text;
    if (word == "*C") {
      numbers(2, "*C coordinate");
    } else if (word == "*L") {
      numbers(1, "*L load");
    } else if (word == "*S") {
      bool thresholds = i + 3 < fields.size() && !isKeyword(fields[i + 3]);
      numbers(thresholds ? 4 : 2, "*S slew");
    } else if (word == "*D") {
      if (i + 1 >= fields.size())
        refuse(here(), "*D without a cell");
      cell = name(fields[i + 1]);
      i += 2;
    } else {
      refuse(here(), "unknown connection attribute '" + word + "'");
    }
  }
  return cell;
}

// Nets

void SpefReader::beginNet(const Fields& fields) {
  requireUnits("the first net");
  bool confidence = fields.size() == 5 && fields[3].text == "*V";
  if (fields.size() != 3 && !confidence)
    refuse(here(), "*D_NET has " + std::to_string(fields.size()) + " fields, expected a net name and a total capacitance");
  std::string netName = name(fields[1]);
  parseNumber(fields[2], here(), "total capacitance");
  if (confidence && !isCount(fields[4].text))
    refuse(here(), "routing confidence '" + fields[4].text + "' is not a number");

  auto [first, fresh] = netLines_.emplace(netName, lineNumber_);
  if (!fresh)
    refuse(here(), "net " + netName + " appears twice (first at line " + std::to_string(first->second) + ")");
  net_ = OpenNet{netName, here(), TreeBuilder(netName)};
  section_ = Section::nets;
}

void SpefReader::netKeyword(const Fields& fields) {
  const std::string& word = fields[0].text;
  OpenNet& net = *net_;

  if (word == "*D_NET") {
    refuse(net.where, "net " + net.name + " has no *END before the *D_NET at line " + std::to_string(lineNumber_));
  } else if (word == "*CONN" || word == "*CAP" || word == "*RES") {
    fieldCount(fields, 1, word);
    net.section = word == "*CONN" ? NetSection::conn : word == "*CAP" ? NetSection::cap : NetSection::res;
  } else if (word == "*P" || word == "*I") {
    if (net.section != NetSection::conn)
      refuse(here(), word + " outside *CONN in net " + net.name);
    connection(fields);
  } else if (word == "*N") {
    if (net.section != NetSection::conn)
      refuse(here(), "*N outside *CONN in net " + net.name);
    if (fields.size() < 2)
      refuse(here(), "*N without a node name");
    name(fields[1]);
    attributes(fields, 2);
  } else if (word == "*V") {
    if (net.section != NetSection::start)
      refuse(here(), "*V after *CONN in net " + net.name);
    fieldCount(fields, 2, word);
    if (!isCount(fields[1].text))
      refuse(here(), "routing confidence '" + fields[1].text + "' is not a number");
  } else if (word == "*INDUC") {
    refuse(here(), "inductance (*INDUC) is not supported");
  } else if (word == "*END") {
    fieldCount(fields, 1, word);
    endNet();
  } else {
    refuse(here(), "unknown keyword " + word + " inside net " + net.name);
  }
}

void SpefReader::netEntry(const Fields& fields) {
  OpenNet& net = *net_;
  if (net.section == NetSection::cap) {
    if (fields.size() == 4)
      refuse(here(), "coupling capacitor between " + name(fields[1]) + " and " + name(fields[2]) + " is not supported");
    fieldCount(fields, 3, "*CAP entry");
    if (!isCount(fields[0].text))
      refuse(here(), "capacitor id '" + fields[0].text + "' is not a number");
    std::string node = name(fields[1]);
    double farads = capacitance_.toSi(parseNumber(fields[2], here(), "capacitance"));
    net.builder.addCapacitance(node, farads, here());
  } else if (net.section == NetSection::res) {
    fieldCount(fields, 4, "*RES entry");
    if (!isCount(fields[0].text))
      refuse(here(), "resistor id '" + fields[0].text + "' is not a number");
    std::string a = name(fields[1]);
    std::string b = name(fields[2]);
    double ohms = resistance_.toSi(parseNumber(fields[3], here(), "resistance"));
    net.builder.addResistor(a, b, ohms, here());
  } else {
    refuse(here(), "unexpected '" + fields[0].text + "' in net " + net.name);
  }
}

void SpefReader::connection(const Fields& fields) {
  if (fields.size() < 3)
    refuse(here(), fields[0].text + " has " + std::to_string(fields.size()) +
                       " fields, expected a pin name and a direction");
  bool port = fields[0].text == "*P";
  std::string pinName = name(fields[1]);
  const std::string& direction = fields[2].text;
  if (direction == "B")
    refuse(here(), "bidirectional pin " + pinName + " is not supported");
  if (direction != "I" && direction != "O")
    refuse(here(), "direction '" + direction + "' of " + pinName + " is not I, O or B");
  std::string cell = attributes(fields, 3);

  // An input port drives the net from outside the design
  Pin pin;
  pin.name = pinName;
  pin.cell = port ? "" : cell;
  pin.port = port;
  pin.driver = port ? direction == "I" : direction == "O";
  net_->builder.addPin(pin, here());
}

void SpefReader::endNet() {
  OpenNet net = std::move(*net_);
  net_.reset();
  nets_.push_back({net.builder.build(net.where), net.where});
}

// Reduced nets

double SpefReader::nonNegative(const Field& field, const UnitScale& scale, const std::string& what) const {
  double value = parseNumber(field, here(), what);
  if (value < 0)
    refuse(here(), what + " " + field.text + " is negative");
  return scale.toSi(value);
}

void SpefReader::beginReducedNet(const Fields& fields) {
  requireUnits("the first net");
  if (!time_.set())
    refuse(here(), "no *T_UNIT in the header before the first *R_NET");
  bool confidence = fields.size() == 5 && fields[3].text == "*V";
  if (fields.size() != 3 && !confidence)
    refuse(here(), "*R_NET has " + std::to_string(fields.size()) + " fields, expected a net name and a total capacitance");
  std::string netName = name(fields[1]);
  nonNegative(fields[2], capacitance_, "total capacitance");
  if (confidence && !isCount(fields[4].text))
    refuse(here(), "routing confidence '" + fields[4].text + "' is not a number");

  auto [first, fresh] = netLines_.emplace(netName, lineNumber_);
  if (!fresh)
    refuse(here(), "net " + netName + " appears twice (first at line " + std::to_string(first->second) + ")");
  reducedNet_ = OpenReducedNet{};
  reducedNet_->net.net = netName;
  reducedNet_->where = here();
  section_ = Section::nets;
}

void SpefReader::step(ReducedStep expected, ReducedStep next, const std::string& word) {
  if (reducedNet_->step != expected)
    refuse(here(), word + " out of order in net " + reducedNet_->net.net +
                       " (expected *DRIVER, *CELL, *C2_R1_C1, *LOADS, then *RC lines)");
  reducedNet_->step = next;
}

void SpefReader::reducedKeyword(const Fields& fields) {
  const std::string& word = fields[0].text;
  OpenReducedNet& open = *reducedNet_;
  ReducedNet& net = open.net;

  if (word == "*DRIVER") {
    if (open.step != ReducedStep::start)
      refuse(here(), "second *DRIVER in net " + net.net + "; one driver a net is read");
    open.step = ReducedStep::driver;
    fieldCount(fields, 2, word);
    net.driver = name(fields[1]);
  } else if (word == "*CELL") {
    step(ReducedStep::driver, ReducedStep::cell, word);
    fieldCount(fields, 2, word);
    net.driverCell = name(fields[1]);
  } else if (word == "*C2_R1_C1") {
    step(ReducedStep::cell, ReducedStep::pi, word);
    fieldCount(fields, 4, word);
    net.pi.near = nonNegative(fields[1], capacitance_, "near capacitance");
    net.pi.resistance = nonNegative(fields[2], resistance_, "resistance");
    net.pi.far = nonNegative(fields[3], capacitance_, "far capacitance");
  } else if (word == "*LOADS") {
    step(ReducedStep::pi, ReducedStep::loads, word);
    fieldCount(fields, 1, word);
  } else if (word == "*RC") {
    if (open.step != ReducedStep::loads)
      refuse(here(), "*RC outside *LOADS in net " + net.net);
    if (fields.size() > 3 && (fields[3].text == "*Q" || fields[3].text == "*K"))
      refuse(here(), "pole and residue descriptions (" + fields[3].text + ") are not supported");
    fieldCount(fields, 3, word);
    ReducedLoad load{name(fields[1]), nonNegative(fields[2], time_, "RC delay")};
    if (!open.loadPins.insert(load.pin).second)
      refuse(here(), "load " + load.pin + " is listed twice in net " + net.net);
    net.loads.push_back(load);
  } else if (word == "*END") {
    fieldCount(fields, 1, word);
    if (open.step != ReducedStep::loads)
      refuse(here(), "net " + net.net + " ends before its *DRIVER, *CELL, *C2_R1_C1 and *LOADS");
    reduced_.push_back(std::move(net));
    reducedNet_.reset();
  } else if (word == "*R_NET" || word == "*D_NET") {
    refuse(open.where, "net " + net.net + " has no *END before the " + word + " at line " + std::to_string(lineNumber_));
  } else {
    refuse(here(), "unknown keyword " + word + " inside net " + net.net);
  }
}

std::ifstream openSpef(const std::string& path) {
  std::ifstream in(path);
  if (!in)
    throw InputError(path, 0, "cannot open SPEF file " + path);
  return in;
}

}  // namespace

std::vector<ReducedNet> readReducedSpef(std::istream& in, const std::string& file) {
  SpefReader reader(in, file, NetKind::reduced);
  reader.read();
  auto nets = reader.takeReduced();
  if (nets.empty())
    throw InputError(file, reader.lineCount(), "no *R_NET in the file");
  return nets;
}

std::vector<ReducedNet> readReducedSpef(const std::string& path) {
  std::ifstream in = openSpef(path);
  return readReducedSpef(in, path);
}

SpefFile readSpefFile(const std::string& path) {
  std::ifstream in = openSpef(path);
  SpefReader reader(in, path);
  SpefFile result;
  for (NetRead& net : reader.read())
    result.nets.push_back(std::move(net.tree));
  result.header = reader.header();
  if (result.nets.empty())
    throw InputError(path, reader.lineCount(), "no *D_NET in the file");
  return result;
}

std::vector<RcTree> readSpef(std::istream& in, const std::string& file) {
  SpefReader reader(in, file);
  std::vector<RcTree> trees;
  for (NetRead& net : reader.read())
    trees.push_back(std::move(net.tree));
  return trees;
}

std::vector<RcTree> readSpef(const std::string& path) {
  std::ifstream in = openSpef(path);
  return readSpef(in, path);
}

RcTree readNet(std::istream& in, const std::string& file) {
  SpefReader reader(in, file);
  std::vector<NetRead> nets = reader.read();
  if (nets.empty())
    throw InputError(file, reader.lineCount(), "no *D_NET in the file");
  if (nets.size() > 1)
    throw InputError(file, nets[1].where.line,
                     "second *D_NET " + nets[1].tree.net + "; the file must hold exactly one net");
  return std::move(nets.front().tree);
}

RcTree readNet(const std::string& path) {
  std::ifstream in = openSpef(path);
  return readNet(in, path);
}

}  // namespace ubtau::spef

#include "gate_list.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "proof_deck.h"

namespace ubtau::ceffbench {

namespace {

const char* const header = "net,cell,arc_class";

std::vector<std::string> splitFields(const std::string& line) {
  std::vector<std::string> fields;
  std::istringstream parts(line);
  std::string field;
  while (std::getline(parts, field, ','))
    fields.push_back(field);
  if (!line.empty() && line.back() == ',')
    fields.emplace_back();
  return fields;
}

bool padded(const std::string& text) {
  return !text.empty() && (std::isspace(static_cast<unsigned char>(text.front())) ||
                           std::isspace(static_cast<unsigned char>(text.back())));
}

}  // namespace

std::vector<GateEntry> readGateList(const std::string& path) {
  std::ifstream file(path);
  if (!file)
    throw std::runtime_error(path + ": cannot open the gate list");

  std::vector<GateEntry> entries;
  bool headerRead = false;
  std::string line;
  for (int number = 1; std::getline(file, line); ++number) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    const std::string where = path + ":" + std::to_string(number);
    if (!line.empty() && line.front() == '#')
      continue;
    if (line.empty())
      throw std::runtime_error(where + ": empty line");

    // header
    if (!headerRead) {
      if (line != header)
        throw std::runtime_error(where + ": header '" + line + "', not " + header);
      headerRead = true;
      continue;
    }

    // one triple
    auto fields = splitFields(line);
    if (fields.size() != 3)
      throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, not net, cell and arc class");
    for (const auto& field : fields)
      if (field.empty() || padded(field))
        throw std::runtime_error(where + ": empty or padded field in '" + line + "'");
    GateEntry entry{fields[0], fields[1], 0};
    checkProofCell(entry.cell, where);
    const auto& classes = arcClasses();
    auto found = std::find_if(classes.begin(), classes.end(),
                              [&](const ArcClass& arc) { return arc.label() == fields[2]; });
    if (found == classes.end())
      throw std::runtime_error(where + ": arc class '" + fields[2] + "' is none of the six");
    entry.arc = static_cast<size_t>(found - classes.begin());
    if (std::find(entries.begin(), entries.end(), entry) != entries.end())
      throw std::runtime_error(where + ": " + line + " is listed twice");
    entries.push_back(entry);
  }
  if (file.bad())
    throw std::runtime_error(path + ": read error");
  if (!headerRead)
    throw std::runtime_error(path + ": no header " + header);
  if (entries.empty())
    throw std::runtime_error(path + ": a header and no triple");

  // every arc class of every cell listed
  std::map<std::string, std::set<size_t>> classesOf;
  for (const auto& entry : entries)
    classesOf[entry.cell].insert(entry.arc);
  for (const auto& [cell, arcs] : classesOf)
    for (size_t arc = 0; arc < arcClasses().size(); ++arc)
      if (!arcs.count(arc))
        throw std::runtime_error(path + ": " + cell + " has no net for " + arcClasses()[arc].label());
  return entries;
}

std::vector<std::string> gateNets(const std::vector<GateEntry>& entries) {
  std::vector<std::string> nets;
  for (const auto& entry : entries)
    if (std::find(nets.begin(), nets.end(), entry.net) == nets.end())
      nets.push_back(entry.net);
  return nets;
}

std::vector<std::string> gateCells(const std::vector<GateEntry>& entries) {
  std::vector<std::string> cells;
  for (const auto& cell : proofCells())
    if (std::any_of(entries.begin(), entries.end(), [&](const GateEntry& entry) { return entry.cell == cell; }))
      cells.push_back(cell);
  return cells;
}

}  // namespace ubtau::ceffbench

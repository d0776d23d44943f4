#include "liberty/library_diff.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iomanip>
#include <map>
#include <ostream>

#include "liberty/table.h"

namespace ubtau::liberty {

namespace {

const char* const keyAttributes[] = {"related_pin", "timing_type", "when"};

std::string unquoted(const std::string& text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

std::optional<double> numberOf(const Attribute& attribute) {
  if (attribute.complex || attribute.values.size() != 1)
    return std::nullopt;
  const std::string text = unquoted(attribute.values.front());
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || !std::isfinite(value))
    return std::nullopt;
  return value;
}

bool isTable(const Group& group) {
  const Attribute* values = group.attribute("values");
  return values && values->complex;
}

bool isTableAxis(const std::string& name) {
  return name == "index_1" || name == "index_2" || name == "index_3" || name == "values";
}

// type(names) with the attributes that tell groups of one type apart
std::string groupKey(const Group& group) {
  std::string key = group.type;
  if (!group.names.empty()) {
    key += "(";
    for (size_t i = 0; i < group.names.size(); ++i)
      key += (i ? ", " : "") + group.names[i];
    key += ")";
  }
  std::string extra;
  for (const char* name : keyAttributes)
    if (auto value = group.simple(name))
      extra += (extra.empty() ? "" : ", ") + std::string(name) + "=" + unquoted(*value);
  return extra.empty() ? key : key + "[" + extra + "]";
}

// Keys of a list, with "#2", "#3", ... on repeats, in order
template <typename Item, typename KeyOf>
std::vector<std::pair<std::string, const Item*>> keyed(const std::vector<Item>& items, KeyOf keyOf) {
  std::map<std::string, int> seen;
  std::vector<std::pair<std::string, const Item*>> list;
  for (const auto& item : items) {
    auto key = keyOf(item);
    int count = ++seen[key];
    list.push_back({count == 1 ? key : key + "#" + std::to_string(count), &item});
  }
  return list;
}

template <typename Item>
const Item* lookup(const std::vector<std::pair<std::string, const Item*>>& list, const std::string& key) {
  for (const auto& [name, item] : list)
    if (name == key)
      return item;
  return nullptr;
}

std::string listText(const std::vector<double>& values) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i)
    text += (i ? ", " : "") + formatNumber(values[i]);
  return "(" + text + ")";
}

std::string attributeText(const Attribute& attribute) {
  if (!attribute.complex)
    return unquoted(attribute.values.empty() ? std::string() : attribute.values.front());
  std::string text;
  for (size_t i = 0; i < attribute.values.size(); ++i)
    text += (i ? ", " : "") + attribute.values[i];
  return "(" + text + ")";
}

// Pin and cell numbers by name; the header's and its groups' together
std::string numberKind(const std::string& groupType, const std::string& name) {
  if (groupType == "pin" || groupType == "cell")
    return name;
  if (groupType == "leakage_power")
    return "leakage_power";
  return groupType;
}

}  // namespace

double relativeChange(double a, double b) {
  double scale = std::max(std::fabs(a), std::fabs(b));
  return scale == 0 ? 0.0 : std::fabs(b - a) / scale;
}

LibraryDiff::LibraryDiff(const Group& a, const Group& b) : libraryA_(a), libraryB_(b) {
  auto keyA = groupKey(a), keyB = groupKey(b);
  if (keyA != keyB)
    structure_.push_back("top group differs: A " + keyA + ", B " + keyB);
  compareGroups(a, b, "", "");
}

// A table's kind is its type after the timing type of its timing group
// ("clear cell_fall"), the related pin of its power group ("rise_power from
// CLK"), or "input" for an input pin's own power.
void LibraryDiff::compareGroups(const Group& a, const Group& b, const std::string& place,
                                const std::string& tableKind) {
  compareAttributes(a, b, place.empty() ? "library" : place);

  auto childrenA = keyed(a.groups, groupKey), childrenB = keyed(b.groups, groupKey);
  for (const auto& [key, childA] : childrenA) {
    auto childPlace = place.empty() ? key : place + "/" + key;
    const Group* childB = lookup(childrenB, key);
    if (!childB) {
      structure_.push_back("only in A: " + childPlace);
      continue;
    }
    if (isTable(*childA) != isTable(*childB)) {
      structure_.push_back("a table in one only: " + childPlace);
      continue;
    }
    if (isTable(*childA)) {
      std::string kind = childA->type;
      if (tableKind.rfind("from ", 0) == 0)
        kind += " " + tableKind;
      else if (!tableKind.empty())
        kind = tableKind + " " + kind;
      compareTables(*childA, *childB, childPlace, kind);
      compareAttributes(*childA, *childB, childPlace);
      continue;
    }
    std::string kind = tableKind;
    if (childA->type == "timing") {
      kind = unquoted(childA->simple("timing_type").value_or("combinational"));
    } else if (childA->type == "internal_power") {
      auto related = childA->simple("related_pin");
      kind = related ? "from " + unquoted(*related) : "input";
    }
    compareGroups(*childA, *childB, childPlace, kind);
  }
  for (const auto& [key, childB] : childrenB)
    if (!lookup(childrenA, key))
      structure_.push_back("only in B: " + (place.empty() ? key : place + "/" + key));
}

void LibraryDiff::compareAttributes(const Group& a, const Group& b, const std::string& place) {
  auto nameOf = [](const Attribute& attribute) { return attribute.name; };
  auto listA = keyed(a.attributes, nameOf), listB = keyed(b.attributes, nameOf);
  bool table = isTable(a);

  for (const auto& [key, attributeA] : listA) {
    if (table && isTableAxis(attributeA->name))
      continue;
    auto attributePlace = place + "/" + key;
    const Attribute* attributeB = lookup(listB, key);
    if (!attributeB) {
      structure_.push_back("only in A: " + attributePlace);
      continue;
    }
    auto numberA = numberOf(*attributeA), numberB = numberOf(*attributeB);
    if (numberA && numberB) {
      add(numberKind(a.type, attributeA->name), attributePlace, *numberA, *numberB);
      continue;
    }
    if (attributeA->complex != attributeB->complex || attributeA->values != attributeB->values)
      structure_.push_back("differs: " + attributePlace + ": A " + attributeText(*attributeA) + ", B " +
                           attributeText(*attributeB));
  }
  for (const auto& [key, attributeB] : listB)
    if (!(table && isTableAxis(attributeB->name)) && !lookup(listA, key))
      structure_.push_back("only in B: " + place + "/" + key);
}

const Group* LibraryDiff::findTemplate(const Group& library, const std::string& name) const {
  if (name.empty() || name == "scalar")
    return nullptr;
  for (const char* type : {"lu_table_template", "power_lut_template"})
    if (const Group* found = library.child(type, name))
      return found;
  return nullptr;
}

void LibraryDiff::compareTables(const Group& a, const Group& b, const std::string& place, const std::string& kind) {
  Table tableA = readTable(a, findTemplate(libraryA_, a.name()));
  Table tableB = readTable(b, findTemplate(libraryB_, b.name()));

  if (tableA.index1 != tableB.index1) {
    structure_.push_back("other indices: " + place + " index_1: A " + listText(tableA.index1) + ", B " +
                         listText(tableB.index1));
    return;
  }
  if (tableA.index2 != tableB.index2) {
    structure_.push_back("other indices: " + place + " index_2: A " + listText(tableA.index2) + ", B " +
                         listText(tableB.index2));
    return;
  }
  if (tableA.values.size() != tableB.values.size()) {
    structure_.push_back("another count of values: " + place + ": A " + std::to_string(tableA.values.size()) +
                         ", B " + std::to_string(tableB.values.size()));
    return;
  }

  for (size_t i = 0; i < tableA.rows(); ++i)
    for (size_t j = 0; j < tableA.columns(); ++j) {
      std::string at;
      if (!tableA.index1.empty())
        at = formatNumber(tableA.index1[i]);
      if (!tableA.index2.empty())
        at += ", " + formatNumber(tableA.index2[j]);
      add(kind, place + (at.empty() ? "" : " (" + at + ")"), tableA.at(i, j), tableB.at(i, j));
    }
}

void LibraryDiff::add(const std::string& kind, const std::string& place, double a, double b) {
  ValueChange change{kind, place, a, b, relativeChange(a, b)};
  for (auto& summary : kinds_)
    if (summary.kind == kind) {
      ++summary.values;
      if (change.relative > summary.largest.relative)
        summary.largest = change;
      return;
    }
  kinds_.push_back({kind, 1, change});
}

std::optional<ValueChange> LibraryDiff::largest() const {
  std::optional<ValueChange> found;
  for (const auto& summary : kinds_)
    if (!found || summary.largest.relative > found->relative)
      found = summary.largest;
  return found;
}

bool LibraryDiff::within(double limit) const {
  auto worst = largest();
  return structure_.empty() && (!worst || worst->relative <= limit);
}

void LibraryDiff::print(std::ostream& out, double limit) const {
  out << "change = |B - A| / max(|A|, |B|), 0 when both are 0, so a value against 0 differs by 1; limit "
      << formatNumber(limit) << "\n";
  for (const auto& line : structure_)
    out << "structure: " << line << "\n";

  out << std::left << std::setw(34) << "kind" << std::right << std::setw(7) << "values" << std::setw(12) << "change"
      << std::setw(14) << "A" << std::setw(14) << "B" << "  place\n";
  auto row = [&](const std::string& kind, size_t values, const ValueChange& change) {
    char relative[32];
    std::snprintf(relative, sizeof relative, "%.3e", change.relative);
    out << std::left << std::setw(34) << kind << std::right << std::setw(7) << values << std::setw(12) << relative
        << std::setw(14) << formatNumber(change.a) << std::setw(14) << formatNumber(change.b) << "  " << change.place
        << (change.relative > limit ? "  PAST LIMIT" : "") << "\n";
  };
  size_t total = 0;
  for (const auto& summary : kinds_) {
    row(summary.kind, summary.values, summary.largest);
    total += summary.values;
  }

  auto worst = largest();
  if (!worst) {
    out << "largest change over all: no value compared; " << structure_.size() << " structure differences\n";
    return;
  }
  char relative[32];
  std::snprintf(relative, sizeof relative, "%.3e", worst->relative);
  out << "largest change over all " << total << " values: " << relative << " (" << worst->kind << ") at "
      << worst->place << ", A " << formatNumber(worst->a) << ", B " << formatNumber(worst->b) << "; "
      << structure_.size() << " structure differences; " << (within(limit) ? "within" : "past") << " the limit\n";
}

}  // namespace ubtau::liberty

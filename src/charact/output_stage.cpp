#include "charact/output_stage.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ubtau::charact {

namespace {

std::string upper(std::string text) {
  for (auto& c : text)
    c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

bool isChannel(const stage::Device& device, const std::string& kind) {
  auto model = upper(device.model);
  return model.find(upper(kind)) != std::string::npos;
}

}  // namespace

std::vector<stage::Device> subcircuitDevices(const std::string& netlist, const std::string& cell) {
  std::ifstream in(netlist);
  if (!in)
    throw std::runtime_error(netlist + ": cannot open");

  // logical lines of the subcircuit, each with the number of its first line
  std::vector<std::pair<int, std::string>> lines;
  std::string line;
  int number = 0;
  bool inside = false, found = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string first;
    words >> first;
    if (!inside) {
      std::string name;
      words >> name;
      inside = found = upper(first) == ".SUBCKT" && name == cell;
      continue;
    }
    if (upper(first) == ".ENDS")
      break;
    if (first.empty() || first[0] == '*')
      continue;
    if (first[0] == '+') {
      if (lines.empty())
        continue;  // ports continued on the .subckt line
      lines.back().second += " " + line.substr(line.find('+') + 1);
      continue;
    }
    lines.push_back({number, line});
  }
  if (!found)
    throw std::runtime_error(netlist + ": no subcircuit " + cell);

  std::vector<stage::Device> devices;
  for (const auto& [lineNumber, text] : lines) {
    std::istringstream words(text);
    stage::Device device;
    std::string parameter;
    if (!(words >> device.name >> device.drain >> device.gate >> device.source >> device.bulk >> device.model))
      throw std::runtime_error(netlist + ":" + std::to_string(lineNumber) + ": " + cell +
                               ": device line without four nodes and a model");
    while (words >> parameter)
      device.parameters += (device.parameters.empty() ? "" : " ") + parameter;
    devices.push_back(device);
  }
  return devices;
}

stage::OutputStage findOutputStage(const std::vector<stage::Device>& devices, const std::string& cell,
                                   const std::string& pin, const std::string& supply, const std::string& ground) {
  auto refuse = [&](const std::string& why) {
    return std::runtime_error(cell + " pin " + pin + " is not driven by a plain inverter: " + why);
  };

  stage::OutputStage stage;
  stage.cell = cell;
  stage.pin = pin;
  int nChannels = 0, pChannels = 0;
  for (const auto& device : devices) {
    bool drains = device.drain == pin;
    if (device.gate == pin || device.source == pin || device.bulk == pin)
      throw refuse(device.name + " has the pin on another terminal than its drain");
    if (!drains)
      continue;
    if (isChannel(device, "nmos")) {
      ++nChannels;
      stage.nmos = device;
    } else if (isChannel(device, "pmos")) {
      ++pChannels;
      stage.pmos = device;
    } else {
      throw refuse(device.name + " is a " + device.model);
    }
  }
  if (nChannels != 1 || pChannels != 1)
    throw refuse(std::to_string(nChannels) + " n-channel and " + std::to_string(pChannels) +
                 " p-channel devices have their drain on it");
  if (stage.nmos.source != ground || stage.nmos.bulk != ground)
    throw refuse(stage.nmos.name + " has its source or bulk off " + ground);
  if (stage.pmos.source != supply || stage.pmos.bulk != supply)
    throw refuse(stage.pmos.name + " has its source or bulk off " + supply);
  if (stage.nmos.gate != stage.pmos.gate)
    throw refuse(stage.nmos.name + " and " + stage.pmos.name + " have different gates");
  stage.gate = stage.nmos.gate;
  if (stage.gate == supply || stage.gate == ground)
    throw refuse("its gate is tied to a rail");
  return stage;
}

}  // namespace ubtau::charact

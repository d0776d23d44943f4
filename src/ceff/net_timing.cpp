#include "ceff/net_timing.h"

#include <cmath>
#include <filesystem>
#include <stdexcept>
#include <utility>

#include "ceff/effective_capacitance.h"
#include "ceff/sink_timing.h"
#include "liberty/liberty.h"
#include "moments/moments.h"
#include "pi/load_pins.h"
#include "pi/pi_model.h"
#include "spef/spef_reader.h"
#include "stage/stage_model.h"

namespace ubtau::ceff {

DriverKind driverKindFromName(const std::string& name) {
  if (name == "stage")
    return DriverKind::stage;
  if (name == "thevenin")
    return DriverKind::thevenin;
  throw std::invalid_argument("--driver must be stage or thevenin, not " + name);
}

std::string driverKindName(DriverKind kind) { return kind == DriverKind::stage ? "stage" : "thevenin"; }

const rctree::Pin& drivingPin(const rctree::RcTree& tree) {
  const rctree::Pin* driver = nullptr;
  for (const auto& pin : tree.pins)
    if (pin.driver)
      driver = &pin;
  if (!driver || driver->port)
    throw std::invalid_argument("net " + tree.net + " is not driven by a cell pin");
  return *driver;
}

namespace {

// The driver pin must be the arc's output
const rctree::Pin& arcDriver(const rctree::RcTree& tree, const std::string& outputPin) {
  const auto& driver = drivingPin(tree);
  if (rctree::pinOf(driver.name) != outputPin)
    throw std::invalid_argument("net " + tree.net + " is driven by " + driver.name + ", not by the arc's output " +
                                outputPin);
  return driver;
}

// Every Liberty given, and the one that holds the driving cell
struct DriverLibrary {
  std::vector<liberty::Group> libraries;
  const liberty::Group* library = nullptr;
};

void findDriverLibrary(const std::vector<std::string>& libertyPaths, const std::string& cell, DriverLibrary& found) {
  found.libraries.clear();
  for (const auto& path : libertyPaths)
    found.libraries.push_back(liberty::readLibertyFile(path));
  found.library = nullptr;
  for (const auto& library : found.libraries)
    if (library.child("cell", cell)) {
      if (found.library)
        throw std::invalid_argument("cell " + cell + " is in more than one Liberty given");
      found.library = &library;
    }
  if (!found.library)
    throw std::invalid_argument("no Liberty given has the driving cell " + cell);
}

}  // namespace

NetTiming timeNet(const rctree::RcTree& tree, const NetTimingRequest& request) {
  const std::string& relatedPin = request.relatedPin;
  const std::string& outputPin = request.outputPin;
  std::string arcText = relatedPin + "-" + outputPin;
  std::string edgeText = edgeName(request.edge);
  if (!(request.slew > 0))
    throw std::invalid_argument("--slew must be above zero");

  const auto& driver = arcDriver(tree, outputPin);
  DriverLibrary found;
  findDriverLibrary(request.libertyPaths, driver.cell, found);
  const liberty::Group& driverLibrary = *found.library;

  auto arc = findArc(driverLibrary, driver.cell, relatedPin, outputPin, request.edge);
  const auto& thresholds = arc.header.thresholds;
  bool rising = request.edge == Edge::rise;
  // the report gives the sinks' 20-80 times beside the table's slews, so they must mean the same
  if ((rising ? thresholds.outputRise : thresholds.outputFall) != 0.5 || thresholds.inputRise != 0.5 ||
      thresholds.inputFall != 0.5 || (rising ? thresholds.slewLowerRise : thresholds.slewLowerFall) != 0.2 ||
      (rising ? thresholds.slewUpperRise : thresholds.slewUpperFall) != 0.8 || thresholds.slewDerate != 1)
    throw std::invalid_argument(driverLibrary.file +
                                ": sinks are timed from the input's 50% point at 50% and 20-80% with no slew derate, "
                                "and the header gives other thresholds");

  // the pi of the wire with the load pins of this edge
  auto which = rising ? pi::PinCapacitance::rise : pi::PinCapacitance::fall;
  auto loaded = pi::LoadPins(request.libertyPaths, which).withLoads(tree);
  auto moments = moments::computeMoments(loaded);
  auto pi = pi::synthesize({moments.y1, moments.y2, moments.y3}, tree.net);

  CeffOptions settings;
  settings.iterationLimit = request.iterationLimit;
  double inputSlew = request.slew * arc.header.units.time;
  auto driverModel = effectiveCapacitance(arc, pi, inputSlew, settings);

  TreeTiming timing;
  std::string sideState = "-";
  if (request.driver == DriverKind::thevenin) {
    timing = timeSinks(loaded, driverModel.ramp, request.edge);
  } else {
    // the stage file beside the Liberty, for the corner that its folder names
    namespace fs = std::filesystem;
    fs::path libertyPath(driverLibrary.file);
    std::string stagePath = request.stagePath, cornerName = request.corner;
    if (stagePath.empty())
      stagePath = (libertyPath.parent_path() / (driver.cell + ".stage")).string();
    if (cornerName.empty())
      cornerName = fs::absolute(libertyPath).parent_path().filename().string();
    auto stageFile = stage::readStageFile(stagePath, driver.cell, cornerName);
    const auto& header = arc.header;
    if (std::fabs(stageFile.vdd - header.nominalVoltage) > 1e-6 * header.nominalVoltage ||
        std::fabs(stageFile.temperature - header.nominalTemperature) > 1e-6)
      throw std::invalid_argument(stagePath + " is for " + std::to_string(stageFile.vdd) + " V and " +
                                  std::to_string(stageFile.temperature) + " C, and " + driverLibrary.file + " for " +
                                  std::to_string(header.nominalVoltage) + " V and " +
                                  std::to_string(header.nominalTemperature) + " C");
    // every held side state is timed apart, and each pin keeps the latest
    // 50% time and the slowest slew over them, as the tables keep each slowest
    std::vector<const stage::ArcWaveforms*> held;
    if (request.sideState.empty())
      held = stageFile.heldStates(relatedPin, outputPin, edgeText);
    else
      held.push_back(&stageFile.arc(relatedPin, outputPin, edgeText, request.sideState));
    sideState.clear();
    for (const auto* waveforms : held) {
      if (waveforms->timingType != arc.timingType)
        throw std::invalid_argument(stagePath + ": " + arcText + " " + edgeText + " is " + waveforms->timingType +
                                    " there and " + arc.timingType + " in the Liberty");
      auto gate = waveforms->at(inputSlew, driverModel.ceff);
      keepSlowest(timing, timeSinksThroughStage(loaded, stageFile.output(outputPin), gate, stageFile.vdd,
                                                request.edge));
      sideState += (sideState.empty() ? "" : ";") + waveforms->sideState;
    }
  }

  NetTiming result;
  result.units = arc.header.units;
  DelayReport& report = result.report;
  report.net = tree.net;
  report.cell = driver.cell;
  report.relatedPin = relatedPin;
  report.outputPin = outputPin;
  report.edge = edgeText;
  report.timingType = arc.timingType;
  report.inputSlew = inputSlew;
  report.piNear = pi.near;
  report.piResistance = pi.resistance;
  report.piFar = pi.far;
  report.ceff = driverModel.ceff;
  report.cellDelay = driverModel.delay;
  report.cellSlew = driverModel.slew;
  report.rd = driverModel.ramp.resistance;
  report.rdLimited = driverModel.ramp.limited;
  report.rampStart = driverModel.ramp.start;
  report.rampDuration = driverModel.ramp.duration;
  report.iterations = driverModel.iterations;
  report.driver = driverKindName(request.driver);
  report.sideState = sideState;
  report.driverDelay = timing.driver.delay;
  report.driverSlew = timing.driver.slew;
  report.sinks = timing.sinks;
  return result;
}

NetTiming timeNet(const std::string& spefPath, const NetTimingRequest& request) {
  if (!(request.slew > 0))
    throw std::invalid_argument("--slew must be above zero");
  return timeNet(spef::readNet(spefPath), request);
}

ArcKind describeArc(const rctree::RcTree& tree, const std::vector<std::string>& libertyPaths,
                    const std::string& relatedPin, const std::string& outputPin) {
  const auto& driver = arcDriver(tree, outputPin);
  DriverLibrary found;
  findDriverLibrary(libertyPaths, driver.cell, found);

  std::string arcName = driver.cell + " " + relatedPin + " to " + outputPin;
  const auto* cell = found.library->child("cell", driver.cell);
  const auto* pin = cell->child("pin", outputPin);
  if (!pin)
    throw liberty::LibertyError(cell->file, cell->line, driver.cell + " has no pin " + outputPin);

  ArcKind kind;
  kind.cell = driver.cell;
  const liberty::Group* first = nullptr;
  for (const auto* timing : pin->children("timing")) {
    if (timing->simple("related_pin").value_or("") != relatedPin)
      continue;
    bool rise = timing->child("cell_rise") != nullptr, fall = timing->child("cell_fall") != nullptr;
    if (!rise && !fall)
      continue;
    std::string timingType = timing->simple("timing_type").value_or("combinational");
    std::string timingSense = timing->simple("timing_sense").value_or("");
    if (!first) {
      first = timing;
      kind.timingType = timingType;
      kind.timingSense = timingSense;
    } else if (timingType != kind.timingType || timingSense != kind.timingSense) {
      throw liberty::LibertyError(timing->file, timing->line,
                                  arcName + ": " + timingType + " " + timingSense + " here and " + kind.timingType +
                                      " " + kind.timingSense + " at line " + std::to_string(first->line));
    }
    for (Edge edge : {Edge::rise, Edge::fall}) {
      if (!(edge == Edge::rise ? rise : fall))
        continue;
      for (Edge known : kind.edges)
        if (known == edge)
          throw liberty::LibertyError(timing->file, timing->line,
                                      arcName + ": a second timing group with cell_" + edgeName(edge));
      kind.edges.push_back(edge);
    }
  }
  if (kind.edges.empty())
    throw liberty::LibertyError(pin->file, pin->line, arcName + ": no timing group with cell_rise or cell_fall");
  if (kind.edges.size() == 2 && kind.edges[0] == Edge::fall)
    std::swap(kind.edges[0], kind.edges[1]);
  return kind;
}

}  // namespace ubtau::ceff

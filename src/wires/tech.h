// ---------------------------------------------------------------------------
// tech.h     layer resistance and capacitance from the Magic tech file
// ---------------------------------------------------------------------------

#pragma once

#include <map>
#include <string>
#include <utility>

namespace degray::wires {

// ---------------------------------------------------------------------------
// Layers and cuts
// ---------------------------------------------------------------------------

// Lengths stay in um, so every value carries its per-um unit; R is in ohm and C in F.
// A sidewall coupling between two parallel edges of length L at spacing s is
// sidewall * L / (s + sidewall_offset), with L and s in um.
struct Layer {
  std::string name;                    // the tech file's type name: locali, metal1 ...
  std::string plane;                   // locali, metal1 ...
  int plane_order            = 0;      // from planeorder
  double sheet_resistance    = 0;      // ohm per square
  double area_capacitance    = 0;      // F per um2, to substrate
  double perimeter_capacitance = 0;    // F per um of edge, to substrate
  double sidewall            = 0;      // F, times L / (s + offset)
  double sidewall_offset     = 0;      // um
};

struct Cut {
  std::string name;                    // the tech file's type name: viali, via1 ...
  std::string bottom;                  // layer name below
  std::string top;                     // layer name above
  double resistance          = 0;      // ohm for one cut
};

struct Tech {
  std::string file;
  std::string style;                   // ngspice
  double sidehalo            = 0;      // um
  std::map<std::string, Layer> layers;             // by type name
  std::map<std::string, Cut> cuts;                 // by type name
  std::map<std::string, std::string> names;        // every alias of a layer or cut to its type name
  std::map<std::pair<std::string, std::string>, double> overlap;  // (upper, lower) to F per um2

  // A layer or cut by any of its names. Throws naming the name when it is unknown.
  const Layer& layer(const std::string& name) const;
  const Cut& cut(const std::string& name) const;
  bool isLayer(const std::string& name) const;
  bool isCut(const std::string& name) const;

  // Overlap coupling per um2 between two layers on adjacent planes, 0 otherwise.
  double overlapCapacitance(const std::string& first, const std::string& second) const;
};

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

// Reads routing layers li to met5 and their cuts from the extract section of a Magic tech file,
// style STYLE and its default variant. Throws "file:line: message" when a value is missing or
// garbled.
Tech readTech(const std::string& file, const std::string& style = "ngspice");

// The kit's tech file under $PDK_ROOT for kit NAME (sky130hd). Throws naming the kit.
std::string techFile(const std::string& kit);

}  // namespace degray::wires

#pragma once

#include <string>
#include <vector>

#include "rules.h"

namespace anstick {

struct GridPoint {
    int x = 0;
    int y = 0;
    bool operator==(const GridPoint& other) const { return x == other.x && y == other.y; }
};

enum class WireLayer { Poly, Li1, Met1 };
enum class ContactKind { NDiff, PDiff, NTap, PTap, Poly, Mcon };
enum class Orientation { Auto, R0, MY };

struct Device {
    std::string name;
    std::string model;  // nfet_01v8, pfet_01v8 or pfet_01v8_hvt
    Coord w = 0;
    Coord l = 0;
    int fingers = 1;
    std::string gate, source, drain;
    GridPoint at;
    Orientation orientation = Orientation::Auto;
    int line = 0;
    bool is_pfet() const { return model == "pfet_01v8" || model == "pfet_01v8_hvt"; }
    bool is_hvt() const { return model == "pfet_01v8_hvt"; }
};

struct Contact {
    std::string name;
    ContactKind kind = ContactKind::NDiff;
    std::string net;
    GridPoint at;
    int cuts = 1;
    bool horizontal_pad = false;  // poly contacts: pads along the band
    int line = 0;
};

struct Wire {
    WireLayer layer = WireLayer::Li1;
    std::string net;
    std::vector<GridPoint> points;
    Coord width = 0;  // 0 means the layer's minimum
    int line = 0;
};

struct Pin {
    std::string name;
    std::string direction;  // input, output, inout
    WireLayer layer = WireLayer::Li1;
    GridPoint at;
    bool fixed_y = false;
    Coord y = 0;
    int line = 0;
};

// one term of an align expression: sign * axis(name)
struct AlignTerm {
    int sign = 1;
    char axis = 'x';
    std::string name;
};

struct Align {
    std::vector<AlignTerm> terms;
    std::string relation;  // "=", ">=", "<="
    Coord constant = 0;
    std::string text;
    int line = 0;
};

struct StickCell {
    std::string file;
    std::string name;
    bool sites = true;
    int cell_line = 0;
    std::vector<Device> devices;
    std::vector<Contact> contacts;
    std::vector<Wire> wires;
    std::vector<Pin> pins;
    std::vector<Align> aligns;
};

StickCell read_sticks(const std::string& path);
StickCell parse_sticks(const std::string& text, const std::string& file);

const char* layer_name(WireLayer layer);
const char* contact_kind_name(ContactKind kind);

}  // namespace anstick

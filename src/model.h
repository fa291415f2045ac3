#pragma once

#include <map>
#include <string>
#include <vector>

#include "rules.h"
#include "sticks.h"

namespace anstick {

// layers that rules are written between
// Landing is the met1 a router drops on a pin: an arc source, never drawn
enum class Layer { NDiff, PDiff, NTap, PTap, NGate, PGate, Poly, DiffLicon, TapLicon, PolyLicon, Li, Mcon, M1, Landing };

const char* layer_label(Layer layer);

// offsets from the object's reference nodes
struct Shape {
    Layer layer;
    Coord left, right, bottom, top;
    std::string net;  // a device's poly carries its gate net, its diffusion none
};

enum class ObjectKind { Device, Contact, Pin, Wire, Rail };

struct Object {
    ObjectKind kind = ObjectKind::Contact;
    std::string name;
    int line = 0;
    std::string net;  // empty for a device, whose diffusion carries two nets
    int gx1 = 0, gx2 = 0, gy1 = 0, gy2 = 0;
    bool vertical = false;
    WireLayer wire_layer = WireLayer::Li1;
    Coord width = 0;
    int x_node = -1, y_node = -1;
    int left = -1, right = -1, bottom = -1, top = -1;
    std::vector<Shape> shapes;
    int source_index = -1;  // into the StickCell list of its kind
    std::vector<int> islands;  // diffusion islands it belongs to; a gate wire joins its devices' islands
    std::string left_net, right_net;  // a device's diffusion nets
};

enum class Axis { X = 0, Y = 1 };

// pos(to) - pos(from) >= weight
struct Arc {
    int from = 0;
    int to = 0;
    Coord weight = 0;
    std::string rule;
    std::string kind;  // simple, connectivity, boundary, pitch, align, order
};

// a decision that keeps every x arc or every y arc, as a dual pair does
struct Choice {
    std::vector<Arc> x;
    std::vector<Arc> y;
    int object = 0;
    std::string rule;
};

struct Attachment {
    int a = 0;
    int b = 0;
};

struct Floorplan {
    Coord height = 544;
    Coord site = 92;
    Coord rail_m1_half = 48;
    Coord rail_li_half = 17;
    Coord nwell_bottom = 261;
    Coord nwell_top = 582;
    Coord nwell_overhang = 38;
    Coord npc_bottom = 195;
    Coord npc_top = 269;
    Coord npc_grow = 20;  // Magic grows NPC 0.1 um around a poly contact
    Coord npc_lowest = 137, npc_highest = 385;  // the widest band, as in the kit's flip-flop
    Coord implant_bloat = 25;  // Magic grows implants 0.125 um around diffusion
    Coord nsdm_top = 203;
    Coord psdm_bottom = 271;
    Coord hvtp_bottom = 250;  // the kit's full band, in the tap and in cells with pfet_01v8_hvt
    Coord landing = 64;  // met1 square on each pin, as wide as OpenROAD's M1M2_PR via and above m1.6
    Coord tap_psdm_bottom = 38, tap_psdm_top = 195, tap_nsdm_bottom = 279, tap_nsdm_top = 506;
};

class Model {
public:
    Model(const StickCell& cell, const RuleTable& rules);

    const StickCell& cell() const { return cell_; }
    const RuleTable& rules() const { return rules_; }
    const Floorplan& floorplan() const { return plan_; }
    const std::vector<Object>& objects() const { return objects_; }
    const std::vector<std::string>& node_names(Axis axis) const { return node_names_[int(axis)]; }
    const std::vector<Arc>& arcs(Axis axis) const { return arcs_[int(axis)]; }
    const std::vector<Attachment>& attachments() const { return attachments_; }
    const std::vector<Choice>& choices() const { return choices_; }
    bool is_tap_cell() const { return tap_cell_; }
    // the G_y node of the HVTP collar's lower edge, or -1 where the cell carries the kit's band
    int collar_node() const { return collar_node_; }
    int top_row() const { return top_row_; }
    bool attached(int a, int b) const;
    bool share_symbol(int a, int b) const;
    const std::vector<int>& attached_to(int object) const { return attached_to_[object]; }
    // slide range of object a against wire w across the wire's axis, or false when they do not attach that way
    bool slide(int wire, int symbol, Coord& low, Coord& high) const;

    static constexpr int kSource = 0;
    static constexpr int kSink = 1;

private:
    int add_node(Axis axis, const std::string& name);
    void add_arc(Axis axis, int from, int to, Coord weight, const std::string& rule, const std::string& kind);
    void add_equal(Axis axis, int a, int b, Coord offset, const std::string& rule);
    void add_range(Axis axis, int base, int other, Coord low, Coord high, const std::string& rule);
    void build_symbols();
    void build_rails();
    void build_wires();
    void attach_wires();
    void build_adjacency();
    void check_nets();
    void add_floorplan_arcs();
    void add_collar_arcs();
    void add_align_arcs();
    void attach(int a, int b);
    [[noreturn]] void fail(int line, const std::string& field, const std::string& what) const;
    int symbol_at(const GridPoint& p) const;
    bool has_wire_layer(const Object& object, WireLayer layer) const;
    const Shape* shape_on(const Object& object, Layer layer) const;

    StickCell cell_;
    const RuleTable& rules_;
    Floorplan plan_;
    std::vector<Object> objects_;
    std::vector<std::string> node_names_[2];
    std::vector<Arc> arcs_[2];
    std::vector<Attachment> attachments_;
    std::vector<Choice> choices_;
    std::vector<std::vector<int>> attached_to_;
    std::map<std::pair<int, int>, int> symbols_at_;
    std::map<std::string, int> by_name_;
    int rail_vgnd_ = -1, rail_vpwr_ = -1;
    int top_row_ = 0;
    bool tap_cell_ = false;
    int collar_node_ = -1;
};

Layer wire_shape_layer(WireLayer layer);
Coord wire_min_width(const RuleTable& rules, WireLayer layer);

}  // namespace anstick

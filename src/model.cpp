#include "model.h"

#include <algorithm>
#include <array>
#include <climits>
#include <functional>
#include <numeric>
#include <set>

#include "error.h"

namespace anstick {

const char* layer_label(Layer layer) {
    switch (layer) {
        case Layer::NDiff: return "ndiff";
        case Layer::PDiff: return "pdiff";
        case Layer::NTap: return "ntap";
        case Layer::PTap: return "ptap";
        case Layer::NGate: return "ngate";
        case Layer::PGate: return "pgate";
        case Layer::Poly: return "poly";
        case Layer::DiffLicon: return "licon";
        case Layer::TapLicon: return "licon";
        case Layer::PolyLicon: return "polylicon";
        case Layer::Li: return "li1";
        case Layer::Mcon: return "mcon";
        case Layer::M1: return "met1";
        case Layer::Landing: return "landing";
    }
    return "?";
}

Layer wire_shape_layer(WireLayer layer) {
    switch (layer) {
        case WireLayer::Poly: return Layer::Poly;
        case WireLayer::Li1: return Layer::Li;
        case WireLayer::Met1: return Layer::M1;
    }
    return Layer::Li;
}

Coord wire_min_width(const RuleTable& rules, WireLayer layer) {
    switch (layer) {
        case WireLayer::Poly: return rules.get("poly.1a");
        case WireLayer::Li1: return rules.get("li.1");
        case WireLayer::Met1: return rules.get("m1.1");
    }
    return 0;
}

namespace {

constexpr int kFar = INT_MAX / 4;

Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

// li1 pad height that meets the minimum area at the given width
Coord pad_half_height(Coord width, Coord area, Coord at_least) {
    Coord height = ceil_div(area, width);
    if (height % 2) ++height;
    return std::max(height / 2, at_least);
}

bool on_segment(const Object& wire, const GridPoint& p) {
    return p.x >= wire.gx1 && p.x <= wire.gx2 && p.y >= wire.gy1 && p.y <= wire.gy2;
}

}  // namespace

Model::Model(const StickCell& cell, const RuleTable& rules) : cell_(cell), rules_(rules) {
    add_node(Axis::X, "left edge");
    add_node(Axis::X, "right edge");
    add_node(Axis::Y, "bottom edge");
    add_node(Axis::Y, "top edge");
    tap_cell_ = std::any_of(cell_.contacts.begin(), cell_.contacts.end(), [](const Contact& c) {
        return c.kind == ContactKind::NTap || c.kind == ContactKind::PTap;
    });
    // the VPWR rail runs on the row above the highest symbol, or on the highest wire end
    auto row = [&](int y) { top_row_ = std::max(top_row_, y); };
    for (const auto& d : cell_.devices) row(d.at.y + 1);
    for (const auto& c : cell_.contacts) row(c.at.y + 1);
    for (const auto& p : cell_.pins) row(p.at.y + 1);
    for (const auto& w : cell_.wires)
        for (const auto& p : w.points) row(p.y);
    if (top_row_ < 2) fail(cell_.cell_line, "rows", "a row cell needs rails on row 0 and a top row above 1");
    build_symbols();
    build_rails();
    build_wires();
    attached_to_.assign(objects_.size(), {});
    attach_wires();
    build_adjacency();
    check_nets();
    add_floorplan_arcs();
    add_collar_arcs();
    add_align_arcs();
}

void Model::fail(int line, const std::string& field, const std::string& what) const {
    throw InputError(cell_.file, line, field, what);
}

int Model::add_node(Axis axis, const std::string& name) {
    node_names_[int(axis)].push_back(name);
    return int(node_names_[int(axis)].size()) - 1;
}

void Model::add_arc(Axis axis, int from, int to, Coord weight, const std::string& rule, const std::string& kind) {
    arcs_[int(axis)].push_back(Arc{from, to, weight, rule, kind});
}

void Model::add_equal(Axis axis, int a, int b, Coord offset, const std::string& rule) {
    add_arc(axis, a, b, offset, rule, "connectivity");
    add_arc(axis, b, a, -offset, rule, "connectivity");
}

// low <= pos(other) - pos(base) <= high
void Model::add_range(Axis axis, int base, int other, Coord low, Coord high, const std::string& rule) {
    add_arc(axis, base, other, low, rule, "connectivity");
    add_arc(axis, other, base, -high, rule, "connectivity");
}

const Shape* Model::shape_on(const Object& object, Layer layer) const {
    for (const auto& s : object.shapes)
        if (s.layer == layer) return &s;
    return nullptr;
}

bool Model::has_wire_layer(const Object& object, WireLayer layer) const {
    if (object.kind == ObjectKind::Device) return layer == WireLayer::Poly;
    return shape_on(object, wire_shape_layer(layer)) != nullptr;
}

int Model::symbol_at(const GridPoint& p) const {
    auto found = symbols_at_.find({p.x, p.y});
    return found == symbols_at_.end() ? -1 : found->second;
}

void Model::build_symbols() {
    const Coord licon = rules_.get("licon.3");
    const Coord licon_space = rules_.get("licon.2");
    const Coord li_area = rules_.get("li.6");
    auto place = [&](Object& o, const GridPoint& at, int line) {
        if (at.y == 0 || at.y == top_row_) fail(line, "at", "rows 0 and " + std::to_string(top_row_) + " hold the rails");
        if (symbols_at_.count({at.x, at.y}))
            fail(line, "at", "grid point " + std::to_string(at.x) + " " + std::to_string(at.y) + " is taken by " +
                                 objects_[symbols_at_[{at.x, at.y}]].name);
        o.gx1 = o.gx2 = at.x;
        o.gy1 = o.gy2 = at.y;
        o.line = line;
        o.x_node = add_node(Axis::X, "x(" + o.name + ")");
        o.y_node = add_node(Axis::Y, "y(" + o.name + ")");
        o.left = o.right = o.x_node;
        o.bottom = o.top = o.y_node;
        symbols_at_[{at.x, at.y}] = int(objects_.size());
        by_name_[o.name] = int(objects_.size());
    };

    for (size_t i = 0; i < cell_.devices.size(); ++i) {
        const Device& d = cell_.devices[i];
        if (tap_cell_) fail(d.line, "device", "a tap cell holds no devices");
        if (d.w % 2 || d.l % 2) fail(d.line, d.w % 2 ? "w" : "l", "must be a multiple of 0.01 um");
        if (d.w < rules_.get("diff/tap.2")) fail(d.line, "w", "below the transistor width rule diff/tap.2");
        if (d.l < rules_.get("poly.1a")) fail(d.line, "l", "below the poly width rule poly.1a");
        Object o;
        o.kind = ObjectKind::Device;
        o.name = d.name;
        o.source_index = int(i);
        Coord half_l = d.l / 2, half_w = d.w / 2;
        Coord extension = std::max(rules_.get("poly.7"),
                                   rules_.get("licon.11") + licon + rules_.get("licon.5a"));
        bool p = d.is_pfet();
        o.shapes.push_back({p ? Layer::PDiff : Layer::NDiff, -half_l - extension, half_l + extension, -half_w, half_w, ""});
        o.shapes.push_back({p ? Layer::PGate : Layer::NGate, -half_l, half_l, -half_w, half_w, d.gate});
        Coord endcap = rules_.get("poly.8");
        o.shapes.push_back({Layer::Poly, -half_l, half_l, -half_w - endcap, half_w + endcap, d.gate});
        place(o, d.at, d.line);
        objects_.push_back(o);
    }

    for (size_t i = 0; i < cell_.contacts.size(); ++i) {
        const Contact& c = cell_.contacts[i];
        Object o;
        o.kind = ObjectKind::Contact;
        o.name = c.name;
        o.net = c.net;
        o.source_index = int(i);
        Coord half = licon / 2;
        Coord half_stack = (c.cuts * licon + (c.cuts - 1) * licon_space) / 2;
        Coord li_half = pad_half_height(licon, li_area, half_stack + rules_.get("li.5"));
        switch (c.kind) {
            case ContactKind::NDiff:
            case ContactKind::PDiff: {
                if (tap_cell_) fail(c.line, "kind", "a tap cell holds only tap contacts");
                Layer diff = c.kind == ContactKind::NDiff ? Layer::NDiff : Layer::PDiff;
                o.shapes.push_back({Layer::DiffLicon, -half, half, -half_stack, half_stack, ""});
                Coord ex = half + rules_.get("licon.5a"), ey = half_stack + rules_.get("licon.5c");
                o.shapes.push_back({diff, -ex, ex, -ey, ey, ""});
                break;
            }
            case ContactKind::NTap:
            case ContactKind::PTap: {
                Layer tap = c.kind == ContactKind::NTap ? Layer::NTap : Layer::PTap;
                o.shapes.push_back({Layer::TapLicon, -half, half, -half_stack, half_stack, ""});
                // a tap needs its enclosure in one direction only (licon.7)
                Coord ey = half_stack + rules_.get("licon.7");
                const char* area_rule = c.kind == ContactKind::NTap ? "nsd.10b" : "psd.10b";
                ey = std::max(ey, ceil_div(ceil_div(rules_.get(area_rule), 2 * half), 2));
                o.shapes.push_back({tap, -half, half, -ey, ey, ""});
                break;
            }
            case ContactKind::Poly: {
                if (c.cuts != 1) fail(c.line, "cuts", "a poly contact takes one cut in the NPC band");
                // a pad along the band lets li1 pass under it
                o.shapes.push_back({Layer::PolyLicon, -half, half, -half_stack, half_stack, ""});
                Coord wide = rules_.get("licon.8a"), narrow = rules_.get("licon.8");
                if (c.horizontal_pad)
                    o.shapes.push_back({Layer::Poly, -half - wide, half + wide, -half - narrow, half + narrow, ""});
                else
                    o.shapes.push_back({Layer::Poly, -half - narrow, half + narrow, -half - wide, half + wide, ""});
                break;
            }
            case ContactKind::Mcon: {
                Coord mcon = rules_.get("ct.1_a") / 2;
                if (c.cuts != 1) fail(c.line, "cuts", "an mcon takes one cut");
                o.shapes.push_back({Layer::Mcon, -mcon, mcon, -mcon, mcon, ""});
                Coord m = mcon + rules_.get("m1.5");
                Coord m_half_y = std::max(m, ceil_div(rules_.get("m1.6"), 2 * m) / 2 + 1);
                o.shapes.push_back({Layer::M1, -m, m, -m_half_y, m_half_y, ""});
                li_half = pad_half_height(2 * mcon, li_area, mcon + rules_.get("ct.4"));
                half = mcon;
                break;
            }
        }
        if (c.horizontal_pad)
            o.shapes.push_back({Layer::Li, -li_half, li_half, -half, half, ""});
        else
            o.shapes.push_back({Layer::Li, -half, half, -li_half, li_half, ""});
        for (auto& shape : o.shapes) shape.net = c.net;
        place(o, c.at, c.line);
        objects_.push_back(o);
    }

    for (size_t i = 0; i < cell_.pins.size(); ++i) {
        const Pin& p = cell_.pins[i];
        Object o;
        o.kind = ObjectKind::Pin;
        o.name = p.name;
        o.net = p.name;
        o.source_index = int(i);
        Coord half = rules_.get("li.1") / 2;
        Coord li_half = pad_half_height(2 * half, li_area, half);
        o.shapes.push_back({Layer::Li, -half, half, -li_half, li_half, p.name});
        const Coord landing = plan_.landing / 2;
        o.shapes.push_back({Layer::Landing, -landing, landing, -landing, landing, p.name});
        place(o, p.at, p.line);
        objects_.push_back(o);
    }
}

void Model::build_rails() {
    for (int rail = 0; rail < 2; ++rail) {
        Object o;
        o.kind = ObjectKind::Rail;
        o.name = rail == 0 ? "VGND rail" : "VPWR rail";
        o.net = rail == 0 ? "VGND" : "VPWR";
        o.line = cell_.cell_line;
        o.gx1 = -kFar;
        o.gx2 = kFar;
        o.gy1 = o.gy2 = rail == 0 ? 0 : top_row_;
        o.left = kSource;
        o.right = kSink;
        o.bottom = o.top = o.y_node = rail == 0 ? kSource : kSink;
        o.shapes.push_back({Layer::Li, 0, 0, -plan_.rail_li_half, plan_.rail_li_half, o.net});
        o.shapes.push_back({Layer::M1, 0, 0, -plan_.rail_m1_half, plan_.rail_m1_half, o.net});
        (rail == 0 ? rail_vgnd_ : rail_vpwr_) = int(objects_.size());
        objects_.push_back(o);
    }
}

void Model::build_wires() {
    for (size_t i = 0; i < cell_.wires.size(); ++i) {
        const Wire& w = cell_.wires[i];
        Coord min_width = wire_min_width(rules_, w.layer);
        Coord width = w.width ? w.width : min_width;
        if (width < min_width) fail(w.line, "w", std::string("below the minimum ") + layer_name(w.layer) + " width");
        if (width % 2) fail(w.line, "w", "must be a multiple of 0.01 um");
        for (size_t s = 1; s < w.points.size(); ++s) {
            const GridPoint& a = w.points[s - 1];
            const GridPoint& b = w.points[s];
            Object o;
            o.kind = ObjectKind::Wire;
            o.name = std::string(layer_name(w.layer)) + " " + w.net + " (line " + std::to_string(w.line) + ")";
            o.line = w.line;
            o.net = w.net;
            o.wire_layer = w.layer;
            o.width = width;
            o.source_index = int(i);
            o.vertical = a.x == b.x;
            o.gx1 = std::min(a.x, b.x);
            o.gx2 = std::max(a.x, b.x);
            o.gy1 = std::min(a.y, b.y);
            o.gy2 = std::max(a.y, b.y);
            if (o.vertical) {
                o.x_node = add_node(Axis::X, "x(" + o.name + ")");
                o.left = o.right = o.x_node;
                o.shapes.push_back({wire_shape_layer(w.layer), -width / 2, width / 2, 0, 0, w.net});
            } else {
                o.y_node = add_node(Axis::Y, "y(" + o.name + ")");
                o.bottom = o.top = o.y_node;
                o.shapes.push_back({wire_shape_layer(w.layer), 0, 0, -width / 2, width / 2, w.net});
            }
            objects_.push_back(o);
        }
    }
}

void Model::attach(int a, int b) {
    if (a == b) return;
    for (int other : attached_to_[a])
        if (other == b) return;
    attached_to_[a].push_back(b);
    attached_to_[b].push_back(a);
    attachments_.push_back({std::min(a, b), std::max(a, b)});
}

bool Model::attached(int a, int b) const {
    for (int other : attached_to_[a])
        if (other == b) return true;
    return false;
}

bool Model::share_symbol(int a, int b) const {
    for (int x : attached_to_[a]) {
        if (objects_[x].kind == ObjectKind::Wire || objects_[x].kind == ObjectKind::Rail) continue;
        for (int y : attached_to_[b])
            if (x == y) return true;
    }
    return false;
}

bool Model::slide(int wire, int symbol, Coord& low, Coord& high) const {
    const Object& w = objects_[wire];
    const Object& s = objects_[symbol];
    const Shape* pad = nullptr;
    if (s.kind == ObjectKind::Device) {
        for (const auto& shape : s.shapes)
            if (shape.layer == Layer::NGate || shape.layer == Layer::PGate) pad = &shape;
    } else {
        pad = shape_on(s, wire_shape_layer(w.wire_layer));
    }
    if (!pad) return false;
    if (w.vertical) {
        low = pad->left + w.width / 2;
        high = pad->right - w.width / 2;
    } else {
        low = pad->bottom + w.width / 2;
        high = pad->top - w.width / 2;
    }
    return true;
}

void Model::attach_wires() {
    const size_t count = objects_.size();
    for (size_t i = 0; i < count; ++i) {
        Object& w = objects_[i];
        if (w.kind != ObjectKind::Wire) continue;
        GridPoint ends[2] = {{w.gx1, w.gy1}, {w.gx2, w.gy2}};
        Layer layer = wire_shape_layer(w.wire_layer);

        // ends
        for (int e = 0; e < 2; ++e) {
            const GridPoint& p = ends[e];
            std::string where = std::to_string(p.x) + " " + std::to_string(p.y);
            int ref = -1;
            Coord offset = 0;
            int symbol = symbol_at(p);
            if (symbol >= 0) {
                if (!has_wire_layer(objects_[symbol], w.wire_layer))
                    fail(w.line, "points", "end " + where + " meets " + objects_[symbol].name + ", which has no " +
                                               layer_name(w.wire_layer));
                if (objects_[symbol].kind == ObjectKind::Device && !w.vertical)
                    fail(w.line, "points", "a poly wire meets the gate of " + objects_[symbol].name + " only along it");
                ref = symbol;
            } else {
                for (size_t j = 0; j < count && ref < 0; ++j) {
                    const Object& other = objects_[j];
                    if (j == i || other.kind != ObjectKind::Wire || other.wire_layer != w.wire_layer) continue;
                    if (other.vertical == w.vertical || !on_segment(other, p)) continue;
                    ref = int(j);
                    offset = (e == 0 ? -1 : 1) * other.width / 2;
                }
                if (ref < 0 && (p.y == 0 || p.y == top_row_) && w.wire_layer != WireLayer::Poly && w.vertical) {
                    ref = p.y == 0 ? rail_vgnd_ : rail_vpwr_;
                    const Shape* rail = shape_on(objects_[ref], layer);
                    offset = e == 0 ? rail->bottom : rail->top;
                }
            }
            if (ref < 0) fail(w.line, "points", "end " + where + " touches nothing on " + layer_name(w.wire_layer));
            const Object& target = objects_[ref];
            int node = w.vertical ? target.y_node : target.x_node;
            if (target.kind == ObjectKind::Rail) node = target.y_node;
            if (w.vertical) (e == 0 ? w.bottom : w.top) = node;
            else (e == 0 ? w.left : w.right) = node;
            Shape& shape = w.shapes[0];
            if (w.vertical) (e == 0 ? shape.bottom : shape.top) = offset;
            else (e == 0 ? shape.left : shape.right) = offset;
            attach(int(i), ref);
        }

        // symbols along the wire
        for (const auto& entry : symbols_at_) {
            GridPoint p{entry.first.first, entry.first.second};
            if (!on_segment(w, p)) continue;
            int symbol = entry.second;
            if (!has_wire_layer(objects_[symbol], w.wire_layer)) continue;
            bool is_end = p == ends[0] || p == ends[1];
            if (!is_end && objects_[symbol].kind == ObjectKind::Device)
                fail(w.line, "points", "a poly wire runs through the gate of " + objects_[symbol].name);
            attach(int(i), symbol);
        }
    }

    // slide and order arcs
    for (size_t i = 0; i < count; ++i) {
        const Object& w = objects_[i];
        if (w.kind != ObjectKind::Wire) continue;
        Axis across = w.vertical ? Axis::X : Axis::Y;
        Axis along = w.vertical ? Axis::Y : Axis::X;
        int own = w.vertical ? w.x_node : w.y_node;
        int low_ref = w.vertical ? w.bottom : w.left;
        int high_ref = w.vertical ? w.top : w.right;
        std::string rule = std::string(layer_name(w.wire_layer)) + " attach";
        for (int other : attached_to_[i]) {
            const Object& o = objects_[other];
            if (o.kind == ObjectKind::Rail) continue;
            if (o.kind == ObjectKind::Wire) {
                if (o.vertical == w.vertical) fail(w.line, "points", "overlaps the parallel wire of line " + std::to_string(o.line));
                // the crossing wire must lie within this wire's extent
                int o_node = w.vertical ? o.y_node : o.x_node;
                if (o_node != low_ref && o_node != high_ref) {
                    add_arc(along, low_ref, o_node, 0, rule, "order");
                    add_arc(along, o_node, high_ref, 0, rule, "order");
                }
                continue;
            }
            Coord low = 0, high = 0;
            if (!slide(int(i), other, low, high))
                fail(w.line, "points", std::string("meets ") + o.name + " off its " + layer_name(w.wire_layer));
            if (low > high) fail(w.line, "w", std::string("wider than the pad of ") + o.name);
            add_range(across, w.vertical ? o.x_node : o.y_node, own, low, high, rule);
            int o_node = w.vertical ? o.y_node : o.x_node;
            if (o_node != low_ref && o_node != high_ref) {
                add_arc(along, low_ref, o_node, 0, rule, "order");
                add_arc(along, o_node, high_ref, 0, rule, "order");
            }
        }

        // each end stays on its drawn side of the other, and the segment keeps a length
        const Shape& body = w.shapes[0];
        Coord low_offset = w.vertical ? body.bottom : body.left;
        Coord high_offset = w.vertical ? body.top : body.right;
        add_arc(along, low_ref, high_ref, std::max<Coord>(0, 1 + low_offset - high_offset),
                std::string(layer_name(w.wire_layer)) + " drawn order", "order");
    }
}

void Model::build_adjacency() {
    const Coord licon = rules_.get("licon.3");
    std::vector<int> parent(objects_.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); };

    // devices of unequal width on one diffusion: the narrower lies within the wider in y
    auto nest = [&](int a, int b, const std::string& rule) {
        const Device& da = cell_.devices[objects_[a].source_index];
        const Device& db = cell_.devices[objects_[b].source_index];
        if (da.w == db.w) {
            add_equal(Axis::Y, objects_[a].y_node, objects_[b].y_node, 0, rule);
            return;
        }
        int wide = da.w > db.w ? a : b, narrow = da.w > db.w ? b : a;
        Coord room = std::abs(da.w - db.w) / 2;
        add_range(Axis::Y, objects_[wide].y_node, objects_[narrow].y_node, -room, room, "poly.7 step");
    };

    // each diffusion side of a device: a contact, or a device of its type in series
    std::vector<std::array<int, 2>> beside(objects_.size(), {-1, -1});
    for (size_t i = 0; i < objects_.size(); ++i) {
        const Object& d = objects_[i];
        if (d.kind != ObjectKind::Device) continue;
        const Device& dev = cell_.devices[d.source_index];
        for (int side = 0; side < 2; ++side) {
            GridPoint p{d.gx1 + (side == 0 ? -1 : 1), d.gy1};
            int n = symbol_at(p);
            std::string side_name = side == 0 ? "left" : "right";
            if (n < 0)
                fail(d.line, "at", "the " + side_name + " diffusion of " + d.name + " has no contact and no device in series");
            const Object& c = objects_[n];
            beside[i][side] = n;
            if (c.kind == ObjectKind::Device) {
                const Device& other = cell_.devices[c.source_index];
                if (other.is_pfet() != dev.is_pfet())
                    fail(d.line, "at", d.name + " and " + c.name + " meet on one diffusion but are of different types");
                continue;
            }
            if (c.kind != ObjectKind::Contact) fail(d.line, "at", "the " + side_name + " neighbour " + c.name + " is no contact");
            ContactKind kind = cell_.contacts[c.source_index].kind;
            ContactKind want = dev.is_pfet() ? ContactKind::PDiff : ContactKind::NDiff;
            if (kind != want)
                fail(c.line, "kind", std::string("a ") + contact_kind_name(kind) + " contact beside " + dev.model + " " + d.name);
            Coord distance = d.shapes[1].right + rules_.get("licon.11") + licon / 2;
            int across = symbol_at({c.gx1 + (side == 0 ? -1 : 1), c.gy1});
            const Device* other = across >= 0 && objects_[across].kind == ObjectKind::Device
                                      ? &cell_.devices[objects_[across].source_index] : nullptr;
            if (other && other->w < dev.w) {
                // a wider device steps down poly.7 past its gate, and the narrower gate keeps poly.4 from the step
                const Coord overhang = rules_.get("poly.7");
                Coord low = d.shapes[1].right + overhang + rules_.get("poly.4") - rules_.get("licon.11") - licon / 2;
                Coord high = d.shapes[1].right + overhang + (d.shapes[0].right - d.shapes[1].right) -
                             rules_.get("licon.11") - licon / 2;
                if (side == 0) {
                    add_range(Axis::X, d.x_node, c.x_node, -high, -low, "poly.7 and poly.4 at a step");
                    objects_[i].shapes[0].left = -d.shapes[1].right - overhang;
                } else {
                    add_range(Axis::X, d.x_node, c.x_node, low, high, "poly.7 and poly.4 at a step");
                    objects_[i].shapes[0].right = d.shapes[1].right + overhang;
                }
            } else {
                add_equal(Axis::X, d.x_node, c.x_node, side == 0 ? -distance : distance, "licon.11");
            }
            const Shape* contact_diff = shape_on(c, dev.is_pfet() ? Layer::PDiff : Layer::NDiff);
            Coord room = dev.w / 2 - contact_diff->top;
            if (room < 0) fail(d.line, "w", d.name + " is narrower than its contact " + c.name);
            add_range(Axis::Y, d.y_node, c.y_node, -room, room, "licon.5c");
            attach(int(i), n);
            parent[find(int(i))] = find(n);
        }
    }

    // orientation along each run of devices, from the contact on its left
    for (size_t start = 0; start < objects_.size(); ++start) {
        if (objects_[start].kind != ObjectKind::Device) continue;
        if (objects_[beside[start][0]].kind == ObjectKind::Device) continue;
        std::string left = objects_[beside[start][0]].net;
        for (int i = int(start);;) {
            Object& d = objects_[i];
            const Device& dev = cell_.devices[d.source_index];
            bool r0 = left == dev.source, my = !r0 && left == dev.drain;
            if (!r0 && !my) {
                if (objects_[beside[i][0]].kind == ObjectKind::Device)
                    fail(d.line, "s", d.name + " meets " + objects_[beside[i][0]].name + " on net " + left +
                                          ", which is neither its source " + dev.source + " nor its drain " + dev.drain);
                fail(d.line, "s", d.name + " has " + left + " on its left, not its source " + dev.source + " or drain " +
                                      dev.drain);
            }
            if (dev.orientation == Orientation::R0 && !r0)
                fail(d.line, "orient", "R0 needs " + dev.source + " on the left and " + dev.drain + " on the right");
            if (dev.orientation == Orientation::MY && !my)
                fail(d.line, "orient", "MY needs " + dev.drain + " on the left and " + dev.source + " on the right");
            std::string right = r0 ? dev.drain : dev.source;
            d.left_net = left;
            d.right_net = right;
            const Object& next = objects_[beside[i][1]];
            if (next.kind != ObjectKind::Device) {
                if (next.net != right)
                    fail(d.line, r0 ? "d" : "s", d.name + " has " + left + " and " + next.net +
                                                     " beside it, not its source " + dev.source + " and drain " + dev.drain);
                break;
            }
            left = right;
            i = beside[i][1];
        }
    }

    // series devices: one diffusion, gates poly.2 apart, or poly.7 plus poly.4 where the widths differ
    for (size_t i = 0; i < objects_.size(); ++i) {
        if (objects_[i].kind != ObjectKind::Device || objects_[beside[i][1]].kind != ObjectKind::Device) continue;
        int j = beside[i][1];
        Object& a = objects_[i];
        Object& b = objects_[j];
        const Device& da = cell_.devices[a.source_index];
        const Device& db = cell_.devices[b.source_index];
        bool equal = da.w == db.w;
        const Coord overhang = rules_.get("poly.7");
        Coord gap = equal ? rules_.get("poly.2") : overhang + rules_.get("poly.4");
        // each diffusion runs poly.7 past its gate towards the other, so they stay joined up to twice that apart
        add_range(Axis::X, a.x_node, b.x_node, da.l / 2 + gap + db.l / 2, da.l / 2 + 2 * overhang + db.l / 2,
                  equal ? "poly.2 in series" : "poly.7 and poly.4 in series");
        a.shapes[0].right = da.l / 2 + overhang;
        b.shapes[0].left = -db.l / 2 - overhang;
        nest(int(i), j, "difftap.1");
        attach(int(i), j);
        parent[find(int(i))] = find(j);
    }

    // devices sharing a contact
    for (size_t i = 0; i < objects_.size(); ++i) {
        const Object& c = objects_[i];
        if (c.kind != ObjectKind::Contact) continue;
        std::vector<int> devices;
        for (int other : attached_to_[i])
            if (objects_[other].kind == ObjectKind::Device) devices.push_back(other);
        if (devices.size() == 2) nest(devices[0], devices[1], "difftap.1");
    }
    for (size_t i = 0; i < objects_.size(); ++i) {
        Object& o = objects_[i];
        if (o.kind == ObjectKind::Device) o.islands.push_back(find(int(i)));
        for (int other : attached_to_[i]) {
            if (objects_[other].kind != ObjectKind::Device) continue;
            if (o.kind == ObjectKind::Contact || (o.kind == ObjectKind::Wire && o.wire_layer == WireLayer::Poly))
                o.islands.push_back(find(other));
        }
    }
}

void Model::check_nets() {
    // terminals: one per object, and gate, left and right for a device
    std::vector<std::string> net;
    std::vector<int> line;
    std::vector<std::string> label;
    std::vector<bool> is_device;
    std::vector<int> terminal(objects_.size());
    std::vector<std::array<int, 3>> device_terminals(objects_.size());
    for (size_t i = 0; i < objects_.size(); ++i) {
        const Object& o = objects_[i];
        terminal[i] = int(net.size());
        if (o.kind == ObjectKind::Device) {
            const Device& d = cell_.devices[o.source_index];
            for (int t = 0; t < 3; ++t) {
                device_terminals[i][t] = int(net.size());
                line.push_back(o.line);
                label.push_back(o.name + (t == 0 ? " gate" : t == 1 ? " left" : " right"));
                is_device.push_back(true);
                net.push_back(t == 0 ? d.gate : t == 1 ? o.left_net : o.right_net);
            }
        } else {
            net.push_back(o.net);
            line.push_back(o.line);
            label.push_back(o.name);
            is_device.push_back(false);
        }
    }
    std::vector<int> parent(net.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int a) { return parent[a] == a ? a : parent[a] = find(parent[a]); };
    auto join = [&](int a, int b) { parent[find(a)] = find(b); };

    for (const auto& link : attachments_) {
        const Object& a = objects_[link.a];
        const Object& b = objects_[link.b];
        auto end_of = [&](int index, const Object& self, const Object& other) {
            if (self.kind != ObjectKind::Device) return terminal[index];
            if (other.kind == ObjectKind::Wire) return device_terminals[index][0];
            return device_terminals[index][other.gx1 < self.gx1 ? 1 : 2];
        };
        int ta = end_of(link.a, a, b);
        int tb = end_of(link.b, b, a);
        const Object& contact = a.kind == ObjectKind::Device ? b : a;
        if (a.kind == ObjectKind::Device && b.kind == ObjectKind::Contact) net[ta] = contact.net;
        if (b.kind == ObjectKind::Device && a.kind == ObjectKind::Contact) net[tb] = contact.net;
        join(ta, tb);
    }

    // shorts: one net per joined group
    std::map<int, int> holder;
    for (size_t t = 0; t < net.size(); ++t) {
        if (net[t].empty()) continue;
        int root = find(int(t));
        auto found = holder.find(root);
        if (found == holder.end()) {
            holder[root] = int(t);
        } else if (net[found->second] != net[t]) {
            fail(line[t], "net", "short: " + label[t] + " (" + net[t] + ") is joined to " + label[found->second] + " (" +
                                     net[found->second] + ")");
        }
    }

    // opens: one group per net
    std::map<std::string, std::vector<int>> groups;
    for (size_t t = 0; t < net.size(); ++t) {
        if (net[t].empty()) continue;
        auto& roots = groups[net[t]];
        int root = find(int(t));
        if (std::find(roots.begin(), roots.end(), root) == roots.end()) roots.push_back(root);
    }
    for (const auto& entry : groups) {
        if (entry.second.size() < 2) continue;
        // name a contact, pin or wire of the stray piece rather than a device terminal
        int second = -1;
        for (int pass = 0; pass < 2 && second < 0; ++pass)
            for (size_t t = 0; t < net.size() && second < 0; ++t)
                if (net[t] == entry.first && find(int(t)) == entry.second[1] && (pass == 1 || !is_device[t]))
                    second = int(t);
        fail(line[second], "net",
             "open: net " + entry.first + " is drawn in " + std::to_string(entry.second.size()) +
                 " unjoined pieces; " + label[second] + " is not joined to the rest");
    }
}

void Model::add_floorplan_arcs() {
    auto half_space = [&](Layer layer) -> std::pair<Coord, std::string> {
        switch (layer) {
            case Layer::NDiff: case Layer::PDiff: case Layer::NTap: case Layer::PTap:
                return {ceil_div(rules_.get("difftap.3"), 2), "difftap.3"};
            case Layer::Poly: return {ceil_div(rules_.get("poly.2"), 2), "poly.2"};
            case Layer::DiffLicon: case Layer::TapLicon: case Layer::PolyLicon:
                return {ceil_div(rules_.get("licon.2"), 2), "licon.2"};
            case Layer::Li: return {ceil_div(rules_.get("li.3"), 2), "li.3"};
            case Layer::Mcon: return {ceil_div(rules_.get("ct.2"), 2), "ct.2"};
            case Layer::M1: case Layer::Landing: return {ceil_div(rules_.get("m1.2"), 2), "m1.2"};
            default: return {-1, ""};
        }
    };
    const Coord height = plan_.height;
    add_arc(Axis::Y, kSource, kSink, height, "pitch", "pitch");
    add_arc(Axis::Y, kSink, kSource, -height, "pitch", "pitch");

    // poly contact band: its edges are nodes that the contacts push, between the kit's narrowest and widest bands
    const int band_bottom = add_node(Axis::Y, "NPC band bottom");
    const int band_top = add_node(Axis::Y, "NPC band top");
    add_range(Axis::Y, kSource, band_bottom, plan_.npc_lowest, plan_.npc_bottom, "NPC band");
    add_range(Axis::Y, kSource, band_top, plan_.npc_top, plan_.npc_highest, "NPC band");
    const Coord widening_margin = rules_.get("npc.2");

    for (const auto& o : objects_) {
        if (o.kind == ObjectKind::Rail) continue;
        for (const auto& s : o.shapes) {
            auto space = half_space(s.layer);
            if (space.first < 0) continue;
            add_arc(Axis::X, kSource, o.left, space.first - s.left, space.second + " half to the cell side", "boundary");
            add_arc(Axis::X, o.right, kSink, s.right + space.first, space.second + " half to the cell side", "boundary");
            if (s.layer == Layer::Li || s.layer == Layer::M1 || s.layer == Layer::Landing) continue;
            add_arc(Axis::Y, kSource, o.bottom, space.first - s.bottom, space.second + " half to the row edge", "boundary");
            add_arc(Axis::Y, o.top, kSink, s.top + space.first, space.second + " half to the row edge", "boundary");
        }
        auto floor = [&](const Shape& s, Coord bottom, Coord top, const std::string& rule) {
            if (bottom > -kFar) add_arc(Axis::Y, kSource, o.bottom, bottom - s.bottom, rule, "pitch");
            if (top < kFar) add_arc(Axis::Y, o.top, kSink, s.top + (height - top), rule, "pitch");
        };
        const Coord bloat = plan_.implant_bloat;
        for (const auto& s : o.shapes) {
            switch (s.layer) {
                case Layer::NDiff:
                    floor(s, -kFar, std::min(plan_.nsdm_top - bloat, plan_.nwell_bottom - rules_.get("diff/tap.9")),
                          "diff/tap.9 and the NSDM band");
                    break;
                case Layer::PDiff:
                    floor(s, std::max(plan_.psdm_bottom + bloat, plan_.nwell_bottom + rules_.get("diff/tap.8")), kFar,
                          "diff/tap.8 and the PSDM band");
                    break;
                case Layer::PTap:
                    floor(s, plan_.tap_psdm_bottom + bloat,
                          std::min(plan_.tap_psdm_top - bloat, plan_.nwell_bottom - rules_.get("diff/tap.11")),
                          "diff/tap.11 and the tap PSDM band");
                    break;
                case Layer::NTap:
                    floor(s, std::max(plan_.tap_nsdm_bottom + bloat, plan_.nwell_bottom + rules_.get("diff/tap.10")),
                          std::min(plan_.tap_nsdm_top - bloat, plan_.nwell_top - rules_.get("diff/tap.10")),
                          "diff/tap.10 and the tap NSDM band");
                    break;
                case Layer::DiffLicon:
                case Layer::TapLicon: {
                    // a widened band runs across the cell, so every diffusion contact keeps clear of its edges
                    bool lower = shape_on(o, Layer::NDiff) || shape_on(o, Layer::PTap);
                    if (lower) add_arc(Axis::Y, o.top, band_bottom, s.top + rules_.get("licon.4"), "licon.4", "simple");
                    else add_arc(Axis::Y, band_top, o.bottom, rules_.get("licon.4") - s.bottom, "licon.4", "simple");
                    break;
                }
                case Layer::PolyLicon: {
                    const Coord grow = plan_.npc_grow;
                    add_arc(Axis::Y, band_bottom, o.bottom, grow - s.bottom, "NPC band", "simple");
                    add_arc(Axis::Y, o.top, band_top, s.top + grow, "NPC band", "simple");
                    // inside the band that every cell has, or in the widening, which keeps npc.2 from both sides
                    Choice choice;
                    choice.object = int(&o - objects_.data());
                    choice.rule = "NPC band";
                    choice.y.push_back({kSource, o.bottom, plan_.npc_bottom + grow - s.bottom, "NPC band", "dual"});
                    choice.y.push_back({o.top, kSink, s.top + grow + (height - plan_.npc_top), "NPC band", "dual"});
                    choice.x.push_back({kSource, o.left, widening_margin + grow - s.left, "npc.2 widening", "dual"});
                    choice.x.push_back({o.right, kSink, s.right + grow + widening_margin, "npc.2 widening", "dual"});
                    choices_.push_back(choice);
                    break;
                }
                default:
                    break;
            }
        }
    }

    // pins at their heights
    for (const auto& o : objects_) {
        if (o.kind != ObjectKind::Pin) continue;
        const Pin& p = cell_.pins[o.source_index];
        if (!p.fixed_y) continue;
        add_arc(Axis::Y, kSource, o.y_node, p.y, "pin height", "pitch");
        add_arc(Axis::Y, o.y_node, kSource, -p.y, "pin height", "pitch");
    }
}

// pfet_01v8 under a full-width HVTP collar: its lower edge is a node, and every gate keeps hvtp.4 from it and the sides
void Model::add_collar_arcs() {
    const auto& devices = cell_.devices;
    if (tap_cell_ || std::any_of(devices.begin(), devices.end(), [](const Device& d) { return d.is_hvt(); })) return;
    collar_node_ = add_node(Axis::Y, "HVTP collar bottom");
    add_arc(Axis::Y, kSource, collar_node_, plan_.hvtp_bottom, "HVTP collar", "pitch");
    add_arc(Axis::Y, collar_node_, kSource, rules_.get("hvtp.1") - plan_.height, "hvtp.1", "pitch");
    const Coord space = rules_.get("hvtp.4");
    for (const auto& o : objects_) {
        if (o.kind != ObjectKind::Device || !cell_.devices[o.source_index].is_pfet()) continue;
        const Shape* gate = shape_on(o, Layer::PGate);
        add_arc(Axis::Y, o.top, collar_node_, gate->top + space, "hvtp.4", "simple");
        add_arc(Axis::X, kSource, o.left, space - gate->left, "hvtp.4 to the cell side", "boundary");
        add_arc(Axis::X, o.right, kSink, gate->right + space, "hvtp.4 to the cell side", "boundary");
    }
}

void Model::add_align_arcs() {
    for (const auto& align : cell_.aligns) {
        std::vector<int> nodes;
        for (const auto& term : align.terms) {
            auto found = by_name_.find(term.name);
            if (found == by_name_.end()) fail(align.line, "expression", "no symbol named '" + term.name + "'");
            const Object& o = objects_[found->second];
            nodes.push_back(term.axis == 'x' ? o.x_node : o.y_node);
        }
        Axis axis = align.terms[0].axis == 'x' ? Axis::X : Axis::Y;
        std::string rule = "align " + align.text;
        int from = -1, to = -1;
        if (align.terms.size() == 1) {
            from = kSource;
            to = nodes[0];
            if (align.terms[0].sign < 0) fail(align.line, "expression", "a single term must be positive");
        } else if (align.terms[0].sign != align.terms[1].sign) {
            from = align.terms[0].sign > 0 ? nodes[1] : nodes[0];
            to = align.terms[0].sign > 0 ? nodes[0] : nodes[1];
        } else {
            continue;  // a sum is checked after the solve
        }
        if (align.relation == ">=" || align.relation == "=") add_arc(axis, from, to, align.constant, rule, "align");
        if (align.relation == "<=" || align.relation == "=") add_arc(axis, to, from, -align.constant, rule, "align");
    }
}

}  // namespace anstick

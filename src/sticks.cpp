#include "sticks.h"

#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "error.h"
#include "text.h"

namespace anstick {

const char* layer_name(WireLayer layer) {
    switch (layer) {
        case WireLayer::Poly: return "poly";
        case WireLayer::Li1: return "li1";
        case WireLayer::Met1: return "met1";
    }
    return "?";
}

const char* contact_kind_name(ContactKind kind) {
    switch (kind) {
        case ContactKind::NDiff: return "ndiff";
        case ContactKind::PDiff: return "pdiff";
        case ContactKind::NTap: return "ntap";
        case ContactKind::PTap: return "ptap";
        case ContactKind::Poly: return "poly";
        case ContactKind::Mcon: return "mcon";
    }
    return "?";
}

namespace {

// the pitch of a row cell, used by align expressions
constexpr Coord kPitch = 544;

class LineReader {
public:
    LineReader(const std::string& file, int line, std::vector<std::string> words)
        : file_(file), line_(line), words_(std::move(words)) {}

    [[noreturn]] void fail(const std::string& field, const std::string& what) const {
        throw InputError(file_, line_, field, what);
    }

    bool done() const { return next_ >= words_.size(); }
    const std::string& peek() const { return words_[next_]; }

    std::string word(const std::string& field) {
        if (done()) fail(field, "missing");
        return words_[next_++];
    }

    std::string name(const std::string& field) {
        std::string value = word(field);
        if (value.find('=') != std::string::npos) fail(field, "expected a name, got '" + value + "'");
        return value;
    }

    int grid(const std::string& field) {
        std::string value = word(field);
        long long number = 0;
        if (!parse_integer(value, number) || number < 0 || number > 100000)
            fail(field, "expected a grid coordinate, got '" + value + "'");
        return static_cast<int>(number);
    }

    GridPoint point(const std::string& field) {
        GridPoint p;
        p.x = grid(field + ".x");
        p.y = grid(field + ".y");
        return p;
    }

    void keyword(const std::string& expected) {
        std::string value = word(expected);
        if (value != expected) fail(expected, "expected '" + expected + "', got '" + value + "'");
    }

    // trailing key=value fields, each known and given once
    std::map<std::string, std::string> options(const std::set<std::string>& known) {
        std::map<std::string, std::string> found;
        while (!done()) {
            std::string item = word("option");
            auto eq = item.find('=');
            if (eq == std::string::npos || eq == 0) fail("option", "expected key=value, got '" + item + "'");
            std::string key = item.substr(0, eq);
            if (!known.count(key)) fail(key, "unknown field");
            if (found.count(key)) fail(key, "given twice");
            found[key] = item.substr(eq + 1);
            if (found[key].empty()) fail(key, "empty value");
        }
        return found;
    }

    Coord um(const std::string& field, const std::string& value) const {
        long long units = 0;
        if (!parse_um(value, units) || units < 0)
            fail(field, "expected a length in um on the 5 nm grid, got '" + value + "'");
        return units;
    }

    int line() const { return line_; }

private:
    std::string file_;
    int line_;
    std::vector<std::string> words_;
    size_t next_ = 1;
};

WireLayer parse_layer(LineReader& reader, const std::string& field) {
    std::string value = reader.word(field);
    if (value == "poly") return WireLayer::Poly;
    if (value == "li1") return WireLayer::Li1;
    if (value == "met1") return WireLayer::Met1;
    reader.fail(field, "unknown layer '" + value + "'");
}

ContactKind parse_contact_kind(LineReader& reader) {
    std::string value = reader.word("kind");
    if (value == "ndiff") return ContactKind::NDiff;
    if (value == "pdiff") return ContactKind::PDiff;
    if (value == "ntap") return ContactKind::NTap;
    if (value == "ptap") return ContactKind::PTap;
    if (value == "poly") return ContactKind::Poly;
    if (value == "mcon") return ContactKind::Mcon;
    reader.fail("kind", "unknown contact kind '" + value + "'");
}

Device parse_device(LineReader& reader) {
    Device device;
    device.line = reader.line();
    device.name = reader.name("name");
    device.model = reader.word("model");
    if (device.model != "nfet_01v8" && device.model != "pfet_01v8" && device.model != "pfet_01v8_hvt")
        reader.fail("model", "unknown device model '" + device.model + "'");
    std::map<std::string, std::string> fields;
    // w, l and the nets come before the grid point
    while (!reader.done() && reader.peek() != "at") {
        std::string item = reader.word("field");
        auto eq = item.find('=');
        if (eq == std::string::npos || eq == 0) reader.fail("field", "expected key=value, got '" + item + "'");
        std::string key = item.substr(0, eq);
        static const std::set<std::string> known = {"w", "l", "nf", "g", "s", "d"};
        if (!known.count(key)) reader.fail(key, "unknown field");
        if (fields.count(key)) reader.fail(key, "given twice");
        fields[key] = item.substr(eq + 1);
        if (fields[key].empty()) reader.fail(key, "empty value");
    }
    for (const char* key : {"w", "l", "g", "s", "d"})
        if (!fields.count(key)) reader.fail(key, "missing");
    device.w = reader.um("w", fields["w"]);
    device.l = reader.um("l", fields["l"]);
    if (device.w == 0) reader.fail("w", "zero width");
    if (device.l == 0) reader.fail("l", "zero length");
    if (fields.count("nf")) {
        long long nf = 0;
        if (!parse_integer(fields["nf"], nf) || nf < 1) reader.fail("nf", "expected a finger count, got '" + fields["nf"] + "'");
        if (nf != 1) reader.fail("nf", "only single-finger devices are supported");
        device.fingers = static_cast<int>(nf);
    }
    device.gate = fields["g"];
    device.source = fields["s"];
    device.drain = fields["d"];
    reader.keyword("at");
    device.at = reader.point("at");
    auto options = reader.options({"orient"});
    if (options.count("orient")) {
        const std::string& value = options["orient"];
        if (value == "R0") device.orientation = Orientation::R0;
        else if (value == "MY") device.orientation = Orientation::MY;
        else reader.fail("orient", "expected R0 or MY, got '" + value + "'");
    }
    return device;
}

Contact parse_contact(LineReader& reader) {
    Contact contact;
    contact.line = reader.line();
    contact.name = reader.name("name");
    contact.kind = parse_contact_kind(reader);
    contact.net = reader.name("net");
    reader.keyword("at");
    contact.at = reader.point("at");
    auto options = reader.options({"cuts", "pad"});
    if (options.count("pad")) {
        if (contact.kind != ContactKind::Poly) reader.fail("pad", "only a poly contact takes a pad direction");
        if (options["pad"] != "h" && options["pad"] != "v") reader.fail("pad", "expected h or v, got '" + options["pad"] + "'");
        contact.horizontal_pad = options["pad"] == "h";
    }
    if (options.count("cuts")) {
        long long cuts = 0;
        if (!parse_integer(options["cuts"], cuts) || cuts < 1 || cuts > 2)
            reader.fail("cuts", "expected 1 or 2, got '" + options["cuts"] + "'");
        contact.cuts = static_cast<int>(cuts);
    }
    return contact;
}

Wire parse_wire(LineReader& reader) {
    Wire wire;
    wire.line = reader.line();
    wire.layer = parse_layer(reader, "layer");
    wire.net = reader.name("net");
    while (!reader.done() && reader.peek().find('=') == std::string::npos)
        wire.points.push_back(reader.point("point " + std::to_string(wire.points.size() + 1)));
    if (wire.points.size() < 2) reader.fail("points", "a wire needs at least two grid points");
    for (size_t i = 1; i < wire.points.size(); ++i) {
        const GridPoint& a = wire.points[i - 1];
        const GridPoint& b = wire.points[i];
        std::string field = "point " + std::to_string(i + 1);
        if (a == b) reader.fail(field, "repeats the point before it");
        if (a.x != b.x && a.y != b.y) reader.fail(field, "segment is neither horizontal nor vertical");
        if (i >= 2) {
            const GridPoint& before = wire.points[i - 2];
            bool straight = (before.x == a.x && a.x == b.x) || (before.y == a.y && a.y == b.y);
            if (straight) reader.fail(field, "runs straight on from the segment before; give one segment");
        }
    }
    auto options = reader.options({"w"});
    if (options.count("w")) wire.width = reader.um("w", options["w"]);
    return wire;
}

Pin parse_pin(LineReader& reader) {
    Pin pin;
    pin.line = reader.line();
    pin.name = reader.name("name");
    pin.direction = reader.word("direction");
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout")
        reader.fail("direction", "expected input, output or inout, got '" + pin.direction + "'");
    pin.layer = parse_layer(reader, "layer");
    if (pin.layer != WireLayer::Li1) reader.fail("layer", "pins are drawn on li1");
    reader.keyword("at");
    pin.at = reader.point("at");
    auto options = reader.options({"y"});
    if (options.count("y")) {
        pin.fixed_y = true;
        pin.y = reader.um("y", options["y"]);
    }
    return pin;
}

// x(a) - x(b) >= 0.5, y(A) + y(Y) = pitch, y(P) = 1.16
Align parse_align(LineReader& reader) {
    Align align;
    align.line = reader.line();
    std::string text;
    while (!reader.done()) text += reader.word("expression");
    if (text.empty()) reader.fail("expression", "missing");
    align.text = text;
    size_t at = 0;
    auto relation_at = [&](size_t pos) -> std::string {
        if (text.compare(pos, 2, ">=") == 0) return ">=";
        if (text.compare(pos, 2, "<=") == 0) return "<=";
        if (text.compare(pos, 1, "=") == 0) return "=";
        return "";
    };
    bool first = true;
    while (at < text.size() && relation_at(at).empty()) {
        int sign = 1;
        if (text[at] == '+' || text[at] == '-') {
            sign = text[at] == '-' ? -1 : 1;
            ++at;
        } else if (!first) {
            reader.fail("expression", "expected + or - in '" + text + "'");
        }
        first = false;
        if (at + 2 > text.size() || (text[at] != 'x' && text[at] != 'y') || text[at + 1] != '(')
            reader.fail("expression", "expected x(NAME) or y(NAME) in '" + text + "'");
        AlignTerm term;
        term.sign = sign;
        term.axis = text[at];
        auto close = text.find(')', at);
        if (close == std::string::npos) reader.fail("expression", "missing ')' in '" + text + "'");
        term.name = text.substr(at + 2, close - at - 2);
        if (term.name.empty()) reader.fail("expression", "empty name in '" + text + "'");
        align.terms.push_back(term);
        at = close + 1;
    }
    align.relation = relation_at(at);
    if (align.relation.empty()) reader.fail("expression", "expected =, >= or <= in '" + text + "'");
    std::string rest = text.substr(at + align.relation.size());
    if (rest == "pitch") {
        align.constant = kPitch;
    } else {
        long long units = 0;
        if (!parse_um(rest, units)) reader.fail("expression", "expected a constant in um or 'pitch', got '" + rest + "'");
        align.constant = units;
    }
    if (align.terms.empty() || align.terms.size() > 2)
        reader.fail("expression", "an align holds one or two terms");
    if (align.terms.size() == 2 && align.terms[0].axis != align.terms[1].axis)
        reader.fail("expression", "both terms must be on one axis");
    return align;
}

}  // namespace

StickCell parse_sticks(const std::string& content, const std::string& file) {
    StickCell cell;
    cell.file = file;
    std::istringstream in(content);
    std::string text;
    int line = 0;
    std::set<std::string> names;
    auto claim = [&](const std::string& name, int at) {
        if (!names.insert(name).second) throw InputError(file, at, "name", "name '" + name + "' is used twice");
    };
    while (std::getline(in, text)) {
        ++line;
        auto words = split_words(strip_comment(text));
        if (words.empty()) continue;
        const std::string element = words[0];
        LineReader reader(file, line, words);
        if (element == "cell") {
            if (!cell.name.empty()) reader.fail("cell", "a second cell line");
            cell.name = reader.name("name");
            std::string mode = reader.word("mode");
            if (mode == "sites") cell.sites = true;
            else if (mode == "free") cell.sites = false;
            else reader.fail("mode", "expected sites or free, got '" + mode + "'");
            reader.options({});
            cell.cell_line = line;
            continue;
        }
        if (cell.name.empty()) reader.fail("element", "the file must start with a cell line");
        if (element == "device") {
            cell.devices.push_back(parse_device(reader));
            claim(cell.devices.back().name, line);
            // HVTP covers the whole width of a cell with a high-Vt pfet, which would turn every other pfet high-Vt too
            const Device& added = cell.devices.back();
            for (const Device& other : cell.devices)
                if (other.is_pfet() && added.is_pfet() && other.is_hvt() != added.is_hvt())
                    reader.fail("model", "pfet_01v8 and pfet_01v8_hvt in one cell (the other is " + other.name + " on line " +
                                             std::to_string(other.line) + ")");
        } else if (element == "contact") {
            cell.contacts.push_back(parse_contact(reader));
            claim(cell.contacts.back().name, line);
        } else if (element == "wire") {
            cell.wires.push_back(parse_wire(reader));
        } else if (element == "pin") {
            cell.pins.push_back(parse_pin(reader));
            claim(cell.pins.back().name, line);
        } else if (element == "align") {
            cell.aligns.push_back(parse_align(reader));
        } else {
            reader.fail("element", "unknown element '" + element + "'");
        }
    }
    if (cell.name.empty()) throw InputError(file, line, "cell", "no cell line");
    if (!cell.sites) throw InputError(file, cell.cell_line, "mode", "free cells are not supported in this release");
    return cell;
}

StickCell read_sticks(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path, 0, "file", "cannot open sticks file");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_sticks(buffer.str(), path);
}

}  // namespace anstick

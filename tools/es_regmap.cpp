// Register map generator

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Field {
    std::string name;
    unsigned lsb = 0;
    unsigned width = 0;
    std::string access;
    uint32_t reset = 0;
    std::string text;
};

struct Register {
    std::string name;
    uint32_t offset = 0;
    std::vector<Field> fields;
};

struct Named {
    std::string name;
    uint32_t value = 0;
    std::string text;
};

struct RegisterMap {
    std::vector<Register> registers;
    std::vector<Named> states;
    std::vector<Named> constants;
};

struct ParseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail(const std::string &file, int line, const std::string &what)
{
    throw ParseError(file + ":" + std::to_string(line) + ": " + what);
}

// Read an unsigned number, decimal or 0x hex, below 2^32
uint32_t parse_number(const std::string &token, const std::string &file, int line)
{
    if (token.empty() || token[0] == '-' || token[0] == '+')
        fail(file, line, "not an unsigned number: '" + token + "'");
    size_t used = 0;
    unsigned long long value = 0;
    try {
        value = std::stoull(token, &used, 0);
    } catch (const std::exception &) {
        fail(file, line, "not a number: '" + token + "'");
    }
    if (used != token.size())
        fail(file, line, "not a number: '" + token + "'");
    if (value > 0xffffffffull)
        fail(file, line, "number above 32 bits: '" + token + "'");
    return static_cast<uint32_t>(value);
}

// Check a name: upper case letters, digits and underscores, starting with a letter
void check_name(const std::string &name, const std::string &file, int line)
{
    bool good = !name.empty() && name[0] >= 'A' && name[0] <= 'Z';
    for (char c : name)
        good = good && ((c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_');
    if (!good)
        fail(file, line, "bad name '" + name + "' (upper case, digits, underscores)");
}

// Take the rest of a line as the description
std::string rest_of(std::istringstream &words)
{
    std::string text;
    std::getline(words, text);
    size_t start = text.find_first_not_of(" \t");
    return start == std::string::npos ? std::string() : text.substr(start);
}

RegisterMap read_map(const std::string &file)
{
    std::ifstream input(file);
    if (!input)
        throw ParseError(file + ": cannot open");

    RegisterMap map;
    std::set<std::string> register_names, state_names, constant_names;
    std::set<uint32_t> offsets, state_codes;
    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        size_t hash = text.find('#');
        if (hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::string kind;
        if (!(words >> kind))
            continue;

        if (kind == "reg") {
            // Register: name and a word-aligned, unused offset
            Register reg;
            std::string offset;
            if (!(words >> reg.name >> offset))
                fail(file, line, "reg needs NAME OFFSET");
            check_name(reg.name, file, line);
            reg.offset = parse_number(offset, file, line);
            if (!rest_of(words).empty())
                fail(file, line, "extra words after reg");
            if (reg.offset % 4 != 0 || reg.offset > 0xfc)
                fail(file, line, "offset must be word aligned and below 0x100");
            if (!register_names.insert(reg.name).second)
                fail(file, line, "register " + reg.name + " defined twice");
            if (!offsets.insert(reg.offset).second)
                fail(file, line, "offset " + offset + " used twice");
            map.registers.push_back(reg);
        } else if (kind == "field") {
            // Field: inside 32 bits, no overlap, reset value that fits
            if (map.registers.empty())
                fail(file, line, "field before any reg");
            Register &reg = map.registers.back();
            Field field;
            std::string lsb, width, reset;
            if (!(words >> field.name >> lsb >> width >> field.access >> reset))
                fail(file, line, "field needs NAME LSB WIDTH ACCESS RESET TEXT");
            check_name(field.name, file, line);
            field.lsb = parse_number(lsb, file, line);
            field.width = parse_number(width, file, line);
            field.reset = parse_number(reset, file, line);
            field.text = rest_of(words);
            if (field.text.empty())
                fail(file, line, "field " + field.name + " has no description");
            if (field.width < 1 || field.lsb + field.width > 32)
                fail(file, line, "field " + field.name + " outside bits 31..0");
            if (field.access != "rw" && field.access != "ro" && field.access != "w1c")
                fail(file, line, "access must be rw, ro or w1c");
            if (field.width < 32 && field.reset >> field.width)
                fail(file, line, "reset value of " + field.name + " does not fit its width");
            uint64_t mask = ((1ull << field.width) - 1) << field.lsb;
            for (const Field &other : reg.fields) {
                uint64_t other_mask = ((1ull << other.width) - 1) << other.lsb;
                if (mask & other_mask)
                    fail(file, line, "field " + field.name + " overlaps " + other.name);
                if (other.name == field.name)
                    fail(file, line, "field " + field.name + " defined twice in " + reg.name);
            }
            reg.fields.push_back(field);
        } else if (kind == "state" || kind == "const") {
            // State code or constant: unique name, number, description
            Named named;
            std::string value;
            if (!(words >> named.name >> value))
                fail(file, line, kind + " needs NAME VALUE TEXT");
            check_name(named.name, file, line);
            named.value = parse_number(value, file, line);
            named.text = rest_of(words);
            if (named.text.empty())
                fail(file, line, kind + " " + named.name + " has no description");
            if (kind == "state") {
                if (!state_names.insert(named.name).second)
                    fail(file, line, "state " + named.name + " defined twice");
                if (!state_codes.insert(named.value).second)
                    fail(file, line, "state code " + value + " used twice");
                map.states.push_back(named);
            } else {
                if (!constant_names.insert(named.name).second)
                    fail(file, line, "const " + named.name + " defined twice");
                map.constants.push_back(named);
            }
        } else {
            fail(file, line, "unknown kind '" + kind + "'");
        }
    }

    // Check the whole map
    if (map.registers.empty())
        throw ParseError(file + ": no registers");
    for (const Register &reg : map.registers)
        if (reg.fields.empty())
            throw ParseError(file + ": register " + reg.name + " has no fields");
    const Field *state_field = nullptr;
    for (const Register &reg : map.registers)
        for (const Field &field : reg.fields)
            if (reg.name == "STATUS" && field.name == "STATE")
                state_field = &field;
    if (!map.states.empty()) {
        if (!state_field)
            throw ParseError(file + ": state codes without a STATUS.STATE field");
        for (const Named &state : map.states)
            if (state_field->width < 32 && state.value >> state_field->width)
                throw ParseError(file + ": state " + state.name + " does not fit STATUS.STATE");
    }
    return map;
}

std::string hex(uint32_t value, int digits)
{
    char buffer[16];
    std::snprintf(buffer, sizeof buffer, "%0*X", digits, value);
    return buffer;
}

uint32_t field_mask(const Field &field)
{
    return static_cast<uint32_t>(((1ull << field.width) - 1) << field.lsb);
}

uint32_t register_reset(const Register &reg)
{
    uint32_t reset = 0;
    for (const Field &field : reg.fields)
        reset |= field.reset << field.lsb;
    return reset;
}

uint32_t write_mask(const Register &reg)
{
    uint32_t mask = 0;
    for (const Field &field : reg.fields)
        if (field.access != "ro")
            mask |= field_mask(field);
    return mask;
}

std::string header_text(const RegisterMap &map, const std::string &source)
{
    std::ostringstream out;
    out << "/* Euphony-Spread registers */\n"
        << "/* Generated from " << source << " by tools/es_regmap (make regs); do not edit. */\n\n"
        << "#ifndef ES_REGS_H\n#define ES_REGS_H\n\n#include <stdint.h>\n\n";

    // Registers and fields
    for (const Register &reg : map.registers) {
        out << "/* " << reg.name << " */\n"
            << "#define ES_" << reg.name << "_OFFSET 0x" << hex(reg.offset, 2) << "u\n"
            << "#define ES_" << reg.name << "_RESET 0x" << hex(register_reset(reg), 8) << "u\n";
        for (const Field &field : reg.fields) {
            std::string stem = "ES_" + reg.name + "_" + field.name;
            out << "#define " << stem << "_SHIFT " << field.lsb << "u"
                << "  /* " << field.access << ": " << field.text << " */\n"
                << "#define " << stem << "_WIDTH " << field.width << "u\n"
                << "#define " << stem << "_MASK 0x" << hex(field_mask(field), 8) << "u\n"
                << "#define " << stem << "_RESET " << field.reset << "u\n";
        }
        out << "\n";
    }

    // State codes
    out << "/* STATUS.STATE codes */\n";
    for (const Named &state : map.states)
        out << "#define ES_STATE_" << state.name << " " << state.value << "u  /* " << state.text << " */\n";
    out << "\n/* Fixed numbers of the logic */\n";
    for (const Named &constant : map.constants)
        out << "#define ES_" << constant.name << " " << constant.value << "u  /* " << constant.text << " */\n";

    // Field access
    out << "\n#define ES_FIELD_GET(reg, field, value) \\\n"
        << "    (((value) & ES_##reg##_##field##_MASK) >> ES_##reg##_##field##_SHIFT)\n"
        << "#define ES_FIELD_SET(reg, field, value) \\\n"
        << "    (((uint32_t)(value) << ES_##reg##_##field##_SHIFT) & ES_##reg##_##field##_MASK)\n"
        << "\n#endif\n";
    return out.str();
}

std::string package_text(const RegisterMap &map, const std::string &source)
{
    std::ostringstream out;
    out << "// Register map package\n"
        << "// Generated from " << source << " by tools/es_regmap (make regs); do not edit.\n\n"
        << "`timescale 1ns / 1ps\n\n"
        << "// Every field is exported, so most of them go unused in any one module\n"
        << "/* verilator lint_off UNUSEDPARAM */\n"
        << "package es_regs_pkg;\n\n";

    // Offsets and fields
    for (const Register &reg : map.registers) {
        out << "    // " << reg.name << "\n"
            << "    localparam logic [7:0] " << reg.name << "_OFFSET = 8'h" << hex(reg.offset, 2) << ";\n"
            << "    localparam logic [31:0] " << reg.name << "_RESET = 32'h" << hex(register_reset(reg), 8) << ";\n"
            << "    localparam logic [31:0] " << reg.name << "_WRITE_MASK = 32'h" << hex(write_mask(reg), 8) << ";\n";
        for (const Field &field : reg.fields) {
            std::string stem = reg.name + "_" + field.name;
            out << "    localparam int " << stem << "_LSB = " << field.lsb << ";\n"
                << "    localparam int " << stem << "_WIDTH = " << field.width << ";\n";
        }
        out << "\n";
    }

    // State codes as an enumeration
    unsigned state_width = 1;
    for (const Register &reg : map.registers)
        for (const Field &field : reg.fields)
            if (reg.name == "STATUS" && field.name == "STATE")
                state_width = field.width;
    if (!map.states.empty()) {
        out << "    // Sequencer states\n"
            << "    typedef enum logic [" << state_width - 1 << ":0] {\n";
        for (size_t i = 0; i < map.states.size(); ++i)
            out << "        STATE_" << map.states[i].name << " = " << state_width << "'d" << map.states[i].value
                << (i + 1 < map.states.size() ? "," : "") << "\n";
        out << "    } state_t;\n\n";
    }

    // Constants
    out << "    // Fixed numbers\n";
    for (const Named &constant : map.constants)
        out << "    localparam int " << constant.name << " = " << constant.value << ";\n";
    out << "\nendpackage\n/* verilator lint_on UNUSEDPARAM */\n";
    return out.str();
}

// Write a file whole, or fail
void write_file(const std::string &path, const std::string &text)
{
    std::ofstream output(path, std::ios::binary);
    output << text;
    output.close();
    if (!output)
        throw std::runtime_error(path + ": cannot write");
}

}  // namespace

int main(int argc, char **argv)
{
    std::string map_file, header_file, package_file;
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg == "--header" && i + 1 < argc)
            header_file = argv[++i];
        else if (arg == "--package" && i + 1 < argc)
            package_file = argv[++i];
        else if (map_file.empty() && arg.rfind("--", 0) != 0)
            map_file = arg;
        else {
            std::cerr << "usage: es_regmap MAP [--header FILE] [--package FILE]\n";
            return 2;
        }
    }
    if (map_file.empty()) {
        std::cerr << "usage: es_regmap MAP [--header FILE] [--package FILE]\n";
        return 2;
    }

    try {
        // Read and check the whole map before writing anything
        RegisterMap map = read_map(map_file);
        const std::string &source = map_file;
        if (!header_file.empty())
            write_file(header_file, header_text(map, source));
        if (!package_file.empty())
            write_file(package_file, package_text(map, source));
        std::cerr << "es_regmap: " << map.registers.size() << " registers, " << map.states.size()
                  << " states, " << map.constants.size() << " constants from " << map_file << "\n";
    } catch (const std::exception &error) {
        std::cerr << "es_regmap: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

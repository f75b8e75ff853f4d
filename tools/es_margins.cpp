// es_margins command

#include "margins.hpp"

#include <iostream>
#include <string>
#include <vector>

int main(int argc, char** argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    return margins::run_command(args, std::cout, std::cerr);
}

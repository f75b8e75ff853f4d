// Logic wrapper: Verilated es_ctrl

#pragma once

#include <memory>

#include "logic.hpp"

class VerilatedContext;
class Ves_ctrl;

namespace es {

class EsCtrl : public Logic {
public:
    EsCtrl();
    ~EsCtrl() override;

    void evaluate(const LogicInputs& inputs) override;
    const LogicOutputs& outputs() const override { return outputs_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Ves_ctrl> top_;
    LogicOutputs outputs_;
};

}  // namespace es

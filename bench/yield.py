import deck

# the sample's own mismatch at the reset code and at both ends of the trim
try:
    sample = deck.figures(deck.simulate("sample", deck.body("yield.sp").replace("{codes}", "8 0 15")),
                          ["imbalance_code8_db", "imbalance_code0_db", "imbalance_code15_db"])

    # both ends of the trim at this corner without mismatch
    nominal = deck.figures(deck.simulate("nominal", deck.body("yield.sp").replace("{codes}", "0 15"),
                                         mismatch=False),
                           ["imbalance_code0_db", "imbalance_code15_db"])
except deck.SimulationError as error:
    deck.fail(error)

untrimmed = sample["imbalance_code8_db"]
low, high = sorted((nominal["imbalance_code0_db"], nominal["imbalance_code15_db"]))
own_low, own_high = sorted((sample["imbalance_code0_db"], sample["imbalance_code15_db"]))

print(f"trimmable = {int(low <= untrimmed <= high)}")
print(f"brackets = {int(own_low <= 0.0 <= own_high)}")
print(f"untrimmed_db = {untrimmed:.6f}")
print(f"code0_db = {sample['imbalance_code0_db']:.6f}")
print(f"code15_db = {sample['imbalance_code15_db']:.6f}")
print(f"code0_nominal_db = {nominal['imbalance_code0_db']:.6f}")
print(f"code15_nominal_db = {nominal['imbalance_code15_db']:.6f}")

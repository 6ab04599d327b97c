// Lengths and widths are distinct types: each case must fail to compile with the recorded error.
#[test]
fn a_length_and_a_width_cannot_stand_for_each_other() {
    let cases = trybuild::TestCases::new();
    cases.compile_fail("../tests/cases/typed/*.rs");
}

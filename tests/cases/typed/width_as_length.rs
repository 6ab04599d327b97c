// A finger width passed where a channel length is wanted does not build.
use echpole::device::{LvPmos, Mos};
use echpole::units::ChannelWidth;

fn main() {
    let width = ChannelWidth::from_um(2.0);
    let _device = Mos::<LvPmos>::new(width, width, 4);
}

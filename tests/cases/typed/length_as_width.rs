// A channel length passed where a finger width is wanted does not build.
use echpole::device::{LvNmos, Mos};
use echpole::units::ChannelLength;

fn main() {
    let length = ChannelLength::from_um(2.0);
    let _device = Mos::<LvNmos>::new(length, length, 8);
}

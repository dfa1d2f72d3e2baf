from ipolate.kit import Kit
